# Registers and logic ports

The logic (rtl/) holds the register block, the PRBS7 generator and checker, the impedance calibration, the training sequencer and the 16:8 and 8:16 stages. Its top is `rocpet_logic`. The transmit side, the registers, the calibration and the sequencer run on ck1 (1 GHz). ser16to8 hands hw_next to hw_launch on ck2q. des8to16 and the checker run on rck2 (2 GHz) with a word enable every other cycle. Error counts cross from rck2 to ck1 by a toggle handshake, and the sequencer changes a phase code only while the checker is idle.

## Ports of rocpet_logic

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| ck1 | in | 1 | | transmit word clock, 1 GHz |
| ck2q | in | 1 | | half-word clock, 2 GHz, from ck_retime |
| rck2 | in | 1 | | receive half-word clock, 2 GHz, from the receive dividers |
| rst_n | in | 1 | async | reset, asserted low, released inside on ck1, ck2q and rck2 after two edges of each |
| psel, penable, pwrite | in | 1 | ck1 | APB-style access |
| paddr | in | 8 | ck1 | byte address, word aligned |
| pwdata | in | 32 | ck1 | write data |
| prdata | out | 32 | ck1 | read data, taken at the end of the setup phase and held until the next one |
| pready | out | 1 | ck1 | always 1 (no wait states) |
| pslverr | out | 1 | ck1 | unknown address, or a write to a read-only register; timed like prdata |
| tx_word | in | 16 | ck1 | user word, sent once the link is up and CTRL.TX_PRBS is 0 |
| hw_next | out | 8 | ck2q | half-word to hw_launch; hw_next[0] leaves first |
| rd | in | 8 | rck2 | half-word from des_2to4, rd[0] arrived first |
| rx_word | out | 16 | rck2 | aligned receive word |
| rx_valid | out | 1 | rck2 | rx_word is new this cycle |
| zpu, zpd | out | 6 | ck1 | driver impedance codes (trim legs on) |
| pe1 | out | 4 | ck1 | tap-1 code |
| pe2, pe3 | out | 3 | ck1 | tap-2 and tap-3 codes |
| phsel, fine | out | 3 | ck1 | forwarded-clock phase select and fine delay |
| zq_en | out | 1 | ck1 | replicas and comparator on |
| zq_sel | out | 1 | ck1 | 0: pull-up replica against rzq; 1: pull-down replica against the pull-up replica |
| zq_swap | out | 1 | ck1 | comparator inputs swapped |
| zq_strobe | out | 1 | ck1 | comparator clock, one ck1 cycle high per decision, ZQ.SETTLE cycles after the code or input change |
| zq_cmp | in | 1 | async | comparator output, held by its SR latch from the end of the strobe to the next strobe; 1 when its positive input is higher |
| link_up | out | 1 | ck1 | STATUS.LINK_UP |

In reset every output is 0 except pready (1) and zpu and zpd (32).

With zq_swap low the comparator's positive input is the replica node and its negative input the midpoint vmid, so zq_cmp = 1 says the node is above vmid. With zq_swap high the inputs are exchanged and the logic inverts the decision. A stronger pull-up code raises the node; a stronger pull-down code lowers it.

## Register map

Addresses are byte addresses. Reserved bits read 0 and ignore writes. A write to an address not in the table, or to a read-only register, answers PSLVERR and changes nothing.

| Address | Name | Field | Bits | Reset | Access | Function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | CAL_START | 0 | 0 | W1, reads 0 | start calibration |
| | | TRAIN_START | 1 | 0 | W1, reads 0 | start training (calibration first when cal_done is clear) |
| | | TX_PRBS | 2 | 1 | RW | transmit PRBS7 instead of tx_word |
| | | ZQ_OVR | 4 | 0 | RW | drive zpu and zpd from ZQ |
| | | PE_OVR | 5 | 0 | RW | drive the tap codes from PE |
| | | PHASE_OVR | 6 | 0 | RW | drive phsel and fine from PHASE |
| | | INJECT | 8 | 0 | W1, reads 0 | flip one bit of the next transmitted word |
| | | CHK_CLR | 9 | 0 | W1, reads 0 | clear the checker's error count |
| 0x04 | STATUS | CAL_DONE | 0 | 0 | RO | |
| | | CAL_TIMEOUT | 1 | 0 | RO | |
| | | TRAIN_DONE | 2 | 0 | RO | |
| | | TRAIN_TIMEOUT | 3 | 0 | RO | |
| | | LINK_UP | 4 | 0 | RO | |
| | | CAL_BUSY | 5 | 0 | RO | |
| | | TRAIN_BUSY | 6 | 0 | RO | |
| | | PRBS_LOCK | 7 | 0 | RO | checker locked |
| 0x08 | ZQ | ZPU | 5:0 | 32 | RW | pull-up code under ZQ_OVR |
| | | ZPD | 13:8 | 32 | RW | pull-down code under ZQ_OVR |
| | | BUDGET | 19:16 | 6 | RW | largest difference between a search and its swapped repeat, codes |
| | | SETTLE | 31:24 | 16 | RW | ck1 cycles from a code change to the comparator strobe |
| 0x0C | PE | PE1 | 3:0 | 0 | RW | tap-1 code under PE_OVR |
| | | PE2 | 10:8 | 0 | RW | tap-2 code under PE_OVR |
| | | PE3 | 18:16 | 0 | RW | tap-3 code under PE_OVR |
| 0x10 | PHASE | PHSEL | 2:0 | 0 | RW | phase select under PHASE_OVR |
| | | FINE | 10:8 | 0 | RW | fine delay under PHASE_OVR |
| 0x14 | DWELL | WORDS | 15:0 | 256 | RW | words counted at each scan point |
| | | SETTLE | 23:16 | 16 | RW | words skipped after a code change |
| 0x18 | TIMEOUT | CAL | 15:0 | 200 | RW | calibration time-out, units of 256 ck1 cycles |
| | | TRAIN | 31:16 | 600 | RW | training time-out, units of 256 ck1 cycles |
| 0x1C | PRBS | ERRORS | 15:0 | 0 | RO | checker bit errors since reset or CHK_CLR, saturating |
| 0x20 | LINKTIME | CYCLES | 31:0 | 0 | RO | ck1 cycles from reset release to LINK_UP, held once set |
| 0x24 | ZQSTAT | ZPU | 5:0 | 32 | RO | active pull-up code |
| | | ZPD | 13:8 | 32 | RO | active pull-down code |
| | | TRIES | 23:16 | 0 | RO | calibration attempts of the last CAL_START, saturating at 255 |
| 0x28 | TRAINSTAT | PE1 | 3:0 | 0 | RO | active tap-1 code |
| | | PE2 | 6:4 | 0 | RO | active tap-2 code |
| | | PE3 | 10:8 | 0 | RO | active tap-3 code |
| | | PHSEL | 14:12 | 0 | RO | active phase select |
| | | FINE | 18:16 | 0 | RO | active fine delay |
| | | SLIP | 27:24 | 0 | RO | receive bit slip |
| 0x2C | ID | ID | 31:0 | 0x524F4350 | RO | "ROCP" |

Addresses are word aligned. An address whose two low bits are not 0 answers PSLVERR like an unknown address.

## Register access

A transfer is a setup phase (psel high, penable low) followed by one access phase (psel and penable high). pready is tied high, so the access phase is always one cycle. prdata and pslverr are taken at the clock edge that ends the setup phase and held until the next setup phase, so the master can sample them at the end of the access phase or after it. A write takes effect at the edge that ends the access phase. A W1 bit acts on the edge that ends the write and reads 0, so a STATUS read right after a start already shows the new run busy and its old flags cleared. A write that answers PSLVERR changes no register and gives no pulse, even in fields that would be writable at another address.

## Codes

Each code output is a ck1 register. The source of each group is chosen as follows.

| Outputs | While its sequence runs | Otherwise, override set | Otherwise |
|---|---|---|---|
| zpu, zpd | calibration search codes (CAL_BUSY) | ZQ.ZPU, ZQ.ZPD | calibration result, 32 after reset or a calibration time-out |
| pe1, pe2, pe3 | training codes (TRAIN_BUSY) | PE | training result, 0 after reset or a training time-out |
| phsel, fine | training codes (TRAIN_BUSY) | PHASE | training result, 0 after reset or a training time-out |

ZQSTAT and TRAINSTAT read the outputs themselves, so they show what the blocks see. The bit slip is not an output and reads in TRAINSTAT.SLIP.

## Calibration

CAL_START, or TRAIN_START with CAL_DONE clear, starts the calibration. It raises zq_en for its whole run and drops it at the end, on success and on time-out alike.

The pull-up replica is searched first (zq_sel low) against rzq, then the pull-down replica (zq_sel high) against the pull-up replica held at the pull-up result. Each search is a 6-bit binary search from code 32. For each trial code the logic waits ZQ.SETTLE cycles after the code reaches zpu or zpd, gives one strobe cycle, and samples zq_cmp into the first of two flops one cycle after the strobe falls. A decision therefore takes ZQ.SETTLE + 5 cycles, 21 ns at the reset value. The decision is inverted when zq_swap is high.

| Search | zq_sel | Code bit kept when the node (zq_cmp xor zq_swap) is |
|---|---|---|
| pull-up against rzq | 0 | below vmid (0) |
| pull-down against pull-up | 1 | above vmid (1) |

Each replica is searched four times: a search, its swapped repeat, and the same pair again. The checks below apply in this order, and the first that fails ends the attempt. A failed attempt starts again from the pull-up replica and counts in ZQSTAT.TRIES.

- A search and its swapped repeat differ by at most ZQ.BUDGET codes.
- The two pair sums (in half codes) differ by at most one code.
- The replica's code, the mean of the four searches rounded half up, is neither 0 nor 63.

On success both codes are loaded at once, CAL_DONE is set and CAL_BUSY cleared. A successful calibration at the reset values takes 2 × 4 × 6 decisions of 21 ns plus a few cycles, about 1.0 µs by count of cycles. The time-out is TIMEOUT.CAL × 256 cycles from the start, 51.2 µs at the reset value. It sets CAL_TIMEOUT, clears CAL_BUSY, leaves CAL_DONE clear and returns the result codes to 32. An open rzq leaves the pull-up node at the rail, both searches of every pair end at 0 and the attempt fails, so an open reference always ends in the time-out.

The codes hold until the next calibration and do not follow temperature or supply. The driver impedance of 50 ohm ±10% holds at the temperature and supply of the last calibration. Codes found on slow devices at 0.735 V and 0 °C fail it when the die then runs at 0.665 V and 105 °C. Calibration is therefore repeated after the die temperature or the supply has moved, with the link idle, because the search codes drive the live driver (design review B2).

## PRBS7 and the checker

The generator sends x^7 + x^6 + 1 from the all-ones state, bit 0 of each word first, as the lane bench's PRBS7 does. The first PRBS7 word after reset holds bits 0 to 15 of the sequence. INJECT inverts bit 0 of the next word sent.

The checker takes the last seven bits of one word as its state and predicts every later word from its own state, so a single wrong bit counts once. It declares PRBS_LOCK after four clean words in a row. A word with four or more wrong bits drops the lock and seeds the checker again from the next word, so the word after a slip is counted too. A state of seven zeros is no PRBS7 state, so a dead input counts sixteen errors a word and seeds again from each word until the data returns. PRBS.ERRORS counts every wrong bit of a predicted word, locked or not, and CHK_CLR clears it. Training leaves its own errors in the count, so the count is cleared after link-up before it is read as a figure. The count and the lock flag reach ck1 through a free-running toggle handshake, so a read is a few cycles old.

## Training

TRAIN_START runs the calibration first when CAL_DONE is clear. If that calibration times out, training stops there with TRAIN_BUSY, TRAIN_DONE and TRAIN_TIMEOUT clear and CAL_TIMEOUT set. Otherwise training runs the steps below on the PRBS7 pattern with the emphasis codes at 0.

1. Phase scan. From phsel 0, each phase is scanned over fine codes 0 to 7. A scan holds the crossing band when it has error-free points on both sides of a run of erroring points. The first phase whose scan holds it gives the band's ends (its first and last erroring fine codes). Phases after 7 wrap to 0.
   A band narrower than a fine step can fall between the points of most scans and touch the end of the others, so two fallbacks follow when no scan of the first eight phases holds a whole band.
   - If any scan showed erroring points, the first such scan is taken, with its first run of erroring points as the band. A scan whose run has a clean point after it is preferred to one whose run reaches fine 7.
   - If no scan showed an error at all, all taps are set to full code, which spreads the edges and widens the band, and the eight phases are scanned again with the same rules. Here a run with a clean point before it is preferred to one that starts at fine 0. The taps return to 0 when a band is found.
2. Emphasis search. For tap 1 (codes 0 to 15), then tap 2 (0 to 7), then tap 3 (0 to 7), every code is counted at two points of that phase: the band's late end (its last erroring point) and the clean point after it. Each tap is searched with the taps before it at their chosen codes and the taps after it at 0. The rules for choosing the code are given under Emphasis search below.
3. Re-centring. The same phase is scanned again at the chosen codes, and the band's centre is taken from this scan when it holds the whole band. Emphasis can narrow the band below one fine step, so that it falls between two points of the scan, and the first scan's centre is then kept. The centre is the mean of the band's ends, rounded down. After a widened scan the first scan's band starts just after the crossing at codes 0, so its first point stands in for the centre.
4. Sampling point. phsel is set to the band's phase plus 2 (modulo 8) and fine to the band's centre, which samples two phase steps (31.25 ps) after the band's centre.
5. Word alignment. The transmitter sends the alignment word 0x12EB, every rotation of which differs from it in eight bits. The bit slip steps from 0 until rx_word equals the word for eight words in a row, wrapping after 15.
6. Link-up. The transmitter returns to PRBS7 (or tx_word when CTRL.TX_PRBS is 0), LINK_UP and TRAIN_DONE are set and TRAIN_BUSY cleared. LINKTIME holds the ck1 cycles from reset release to the first link-up.

### Emphasis search

A tap's edges arrive early on the lossy line, and each code of the tap delays them. Errors at the band's late end stop once the tap's edges pass it, and errors at the clean point after it start once they pass that point, so the codes whose summed errors are least place the tap's edges between the two points, and the middle of that run of codes is kept. The run spans one fine step of tap shift, so its middle lies within half a fine step and one tap code of the shift that lines the tap's edges up with the others.

- The run is the first one at the least sum. A sum within half and 4 errors of the least counts as a tie, and a sum that is lower than the least by more than half of itself and 4 errors starts a new run. The middle is rounded down.
- When the undelayed edges cross right at the late end, they leave a floor of errors there that no code removes. A least sum of at least an eighth of the sum at code 0 marks this case. The tap's edges then line up where they reach the late end, so the code kept is the run's last code when the run ends on a rise at the late end (more than half and 4 errors above its count in the run), and otherwise the code before the run.
- When the first scan's band reaches fine 7, there is no clean point after it. The late end is then counted twice, and the first code of the run is kept, which lies up to one fine step short.
- After a widened scan, all edges at codes 0 lie between the band's first point and the clean point before it. The band's first point is then both points of the search, and the middle of the run from code 0 is kept.
- A run that reaches the tap's highest code is cut short, and the shift kept may then be up to one fine step short of the true one.

The search takes two points a code, 64 points in all, the same as a search at both ends of the band. Tap 2 and tap 3 are searched the same way once tap 1 is set, and a tap whose edges are already lined up keeps a run from code 0, whose middle lies within half a fine step of 0.

The floor test took a quarter of the sum at code 0 at first. On the lane bench's parameter file at tt with its clock shift of −0.76 ps (model, from the sign-off run at commit a8665bf), the late end kept 209 to 242 errors at every tap-2 code from 1 up, against 882 at code 0. That floor is about a fifth of the edges that tap 2 does not move, so the sampling point sat inside them, but it fell below a quarter. The middle of the run (codes 1 to 3) was kept, and pe2 = 2 put the tap-2 edges about 1.5 ps late in the lane. With an eighth, taps 2 and 3 keep code 0 there, and the lane at tt, trained to pe1, pe2, pe3 = 2, 0, 0, narrowed the crossing spread at the RX pad over the same 10 edges from 1.93 ps at code 0 to 1.46 ps (`make lane CORNER=tt`, transistors, schematic). On the parameter files and clock shifts of the same run at ss, ff and ss with doubled wire loads, the search picks the codes it picked before (3, 0, 0 at ss and 0, 0, 0 at the other two), and at tt it keeps pe2 and pe3 at 0 at every clock shift that we tried from −2 to +0.5 ps. In the logic bench (model, the train bench's parameter files as they stand), the emphasis_pick case picked the same codes with either test. The eye_positions case kept the same phase codes at all 48 points, and its emphasis codes changed at 11, where the sampling point then lay up to 0.95 ps nearer the model's eye centre or at most 0.08 ps farther from it.

We checked the search and the centring on the real-number model (model, not transistors) with the train bench's parameter files at tt, ss and ff, each copied with select_ps set to equal steps of 15.625 ps. The emphasis_pick case ran at known tap-1 shifts of 0 to 6 ps in 1-ps steps, each at clock shifts of 0, 2, 5, 9 and 13 times 3.90625 ps (35 runs a corner), and the eye_positions case at the 16 clock shifts k × 3.90625 ps, k = 0 to 15.

| Corner | Fine step | Largest tap-1 error, ps (codes from the nearest) | Largest centring error, ps | Link-up at the 16 shifts |
|---|---|---|---|---|
| tt | 3.47 ps | 1.12 (2) | 1.73 | 23.6 to 39.2 µs |
| ss | 4.98 ps | 1.48 (3) | 3.08 | 23.6 to 28.0 µs |
| ff | 2.52 ps | 0.55 (1) | 1.16 | 23.8 to 57.4 µs |

Every pick lay within half a fine step of the known shift and every sampling point within one fine step of the model's eye centre. A later repeat of the emphasis_pick runs with the parameter files then committed (`make params` at commit a7e4cfc; 105 runs at the same shifts and clock shifts, equal select steps, model) picked pe1 = 0 in 16 runs at known shifts of 2 to 6 ps, and the logic of the first sweep's own commit did the same on these files, so the first sweep's result does not hold for them. In every one of the 16 the band's late end lay among the edges that tap 1 does not move, whose even and odd, rising and falling arrivals spread over 1.0 ps at tt, 1.8 ps at ss and 0.65 ps at ff. The late end then kept a floor of about 590 errors at every tap-1 code, and the tap-1 edges passing it raised the checker's count to only 1.44 to 1.50 times the floor for a code or two, inside the tie margin of a half plus 4. The run of least errors started at code 0, the floor test fired, and the code before the run was 0.

A run from code 0 under the floor test, with no rise at its late end, now keeps the code of such a bump: the largest late-end count in the run, when it is a quarter plus 4 above the least and a later count in the run falls below the mean of the two. A count that rises by a quarter plus 4 and stays up gives the code before it. The 105 runs then picked pe1 = 0 only at a known shift of 0 and failed no check (`build/rocpet_model --case emphasis_pick:SHIFT` over the same points, model), on those files and on the files of `make params` at commit 0e7103f alike. The logic bench runs 15 of these points as counted checks (emphasis_sweep, 4 ps at the five clock shifts of each corner, on copies of the parameter files with equal select steps). On the lane's parameter files and clock shifts of the clean-clone sign-off at commit 5f9a37f the codes stay as they were at tt, ss and ff, and at ss with doubled wire loads pe1 goes from 0 to 1.

The runs above 50 µs are the ones in which both fallbacks of the phase scan ran. With the select_ps tables as the train bench wrote them, whose steps are uneven, the eye_positions case missed one fine step at 1 of 16 shifts at tt, 4 at ss and 5 at ff, which the logic does not correct.

### Timing

Each point changes its codes, then asks the receive side for a count. The receive side skips DWELL.SETTLE words (or one more, depending on where the word enable falls) and counts over exactly DWELL.WORDS words (eight words at the alignment step), then hands back the sum. The request and the answer are toggles synchronised by two flops, and a code changes only while no count is running. A point takes DWELL.SETTLE + DWELL.WORDS words plus about 14 ns of handshake and decision, about 286 ns at the reset values. The decision after each count is a pipeline of registers, one short adder or compare a stage, and the codes change eight ck1 cycles after the count is sampled. The receive side adds each word one rck2 cycle after it arrives. When the band is at least one fine step wide, one of the first five scans holds it, because the fine range exceeds one phase step plus the band's width. Training then takes 8 to 40 points of phase scan, 64 points of emphasis search, 8 points of re-centring and at most 16 short alignment points, so TRAIN_START from reset links up in about 24 to 36 µs by count of cycles when a scan of the first five phases holds the band, and within about 60 µs when both fallbacks run. The unit bench of the logic (`make rtl-test`, Icarus, with a behavioural link in place of the model) linked up in 24.3 to 31.2 µs at its eye positions. The real-number model (model, not transistors) linked up in 24.6, 26.5 and 26.9 µs with the tt, ss and ff parameter files of the train bench (`build/rocpet_model --params model/params/CORNER.txt`), 0.72 to 0.79 µs later than before the decision was pipelined, with the same codes. The times of the table above at 16 clock shifts across one UI were taken before that change.

The time-out is TIMEOUT.TRAIN × 256 cycles from TRAIN_START, 153.6 µs at the reset value, and includes the calibration that training starts. It sets TRAIN_TIMEOUT, clears TRAIN_BUSY and returns the training codes and the bit slip to 0. A phase scan that shows no error even at full emphasis, or an alignment that never matches, ends in the time-out.

## Clock crossings and timing exceptions

| Crossing | How |
|---|---|
| word into ser16to8 (ck1 to ck2q) | ck1 writes the words alternately into two buffers, each held for two ck1 periods. ck2q starts reading five edges after it first sees the first write and reads each buffer at least a quarter of a ck1 period after its write and before its next one, whatever the phase between the clocks. The paths from the buffers to hw_next are therefore timed by this margin, not by the nearest pair of edges, and need a timing exception in the flow. |
| codes, bit slip, DWELL settings (ck1 to rck2) | static while no count runs; the count starts two rck2 edges after the request toggle |
| count request and answer | toggles through two flops each way; the count is held until the next request |
| CHK_CLR (ck1 to rck2) | toggle through two flops |
| PRBS.ERRORS and PRBS_LOCK (rck2 to ck1) | free-running toggle handshake with a held copy |
| zq_cmp | two flops, the first sampling one cycle after the strobe falls |

## Checks

| Target | What it runs | Result |
|---|---|---|
| `make rtl` | Verilator 5 lint with -Wall on every file, no waivers; Yosys with read_slang, `check -assert`, no latch cells before or after `synth` | clean, 4677 generic cells |
| `make reset-test` | tb/reset_test.sv in Icarus: every input driven, reset with all three clocks running, release, then every output bit counted that is x or z, in reset and after release | `reset_unknowns = 0` |
| `make rtl-test` | tb/rtl_prbs7.sv against the lane bench's PRBS7 bits, and tb/rtl_logic.sv around rocpet_logic with behavioural replicas, comparator and link | 0 failures in both, no listed miss |

The reset test was also run once on copies of the logic with one output's reset removed (hw_next in ser16to8, zq_strobe in zq_cal). They printed `reset_unknowns = 8` and `reset_unknowns = 2` and exited with status 1. The copies are not kept.

rtl_logic checks the register map and its errors, calibration at comparator offsets from −3 to +3 codes (±4 sigma of a 0.75-code sigma, each within one code of the ideal), the open reference, training at seven eye positions and with a band narrower than the gaps of the whole grid, the training time-out and training with an open reference. Its link crosses every edge at a multiple of one UI, less a known early shift for the tap-1 edges (4 ps at five positions, 1.5 and 6 ps at the other two) and less 0.5, 0.72 and 0.77 ps for each code of taps 1 to 3, with 0.1 ps of uniform jitter. Each training checks that the tap-1 shift lands within half a fine step and one code of the known shift, and the shifts of taps 2 and 3 as near 0.

The emphasis check with the tap-1 edges 6 ps early was a listed miss until the decisions were pipelined. There the undelayed edges cross right at the band's late end, whose count can swing by more than the tie margin of half from code to code, and the run at the least sum broke after two codes, so the search kept code 1 (0.5 ps). With each point 8 ns longer the bench's counts change and the search now keeps code 11 (5.5 ps against 6 ps), so the case is an ordinary check again. The weakness of the tie margin is unchanged. A wider margin of twice the least keeps such a run whole but merges a real drop of a third in the model at ss, where tap 1 then fell to code 0 at a 6 ps shift, so the margin stays at half.
