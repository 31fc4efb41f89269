# Real-number model

The model (model/) stands in for the transistor blocks and the channel when the logic trains itself. It is SystemVerilog with real numbers, built by Verilator with the RTL and the C training code into one program (build/rocpet_model). Every figure it uses comes from ngspice runs of the blocks at one corner, which the train bench writes into a parameter file.

The model is in four files:

- rocpet_params.sv reads the parameter file.
- rocpet_lane.sv holds the equations below, one short function each, in the class lane_model.
- rocpet_model.sv connects them to the logic's ports and to the harness.
- rocpet_top.sv closes rocpet_logic around the model for the harness (tb/harness.cpp).

The equations sit in a class because Verilator inlines a module function at every call site, which for these nested loops gives megabytes of C++ and a build of minutes. Class methods stay ordinary C++ functions, and `make build` takes about 20 s.

## Equations

Bit n is launched by the bench-phase edge at n·UI (ph0 for even bits, ph4 for odd bits, UI = 62.5 ps). Its edge, when bit n differs from bit n−1, reaches the serialiser output at

    t_edge(n) = n·UI + ck_to_q(n mod 2, direction) + Σ_k [b(n−1) ≠ b(n−1−k)] · tap_k(code_k),   k = 1, 2, 3

The receive pad minus vref is a sum of step responses taken from ngspice with the driver, pads, channel and termination of the corner:

    v(t) = v_low + Σ_rising s_rise(t − t_edge) − Σ_falling s_fall(t − t_edge) + Σ_aggressor edges ± x(t − t_edge)

An edge older than the table keeps its final value. The model applies this by setting a line to the settled level of the new bit (v_low, or v_low plus the last value of rise_mv) once the edge is older than the table, so a small difference between the final values of the rise and fall tables cannot build up over a long run. The two aggressors carry PRBS7 (x^7 + x^6 + 1, seed 0x7F) at offsets 42 and 85 bits from the model's bit count, as in the lane, with their edges on the victim's grid and no emphasis. Both use the crosstalk tables.

The slicer on RCK decides even bits and the one on RCKB odd bits, at

    t_sample(n) = n·UI + select(phsel) + fine(fine) + clock_delay + aperture

and decides 1 when v(t_sample) exceeds the slicer's offset. The receive dividers start in a drawn state, which rotates the bits within a half-word at rd.

The replicas are tables of leg current against code at three node voltages, interpolated quadratically in voltage between the outer voltages and along the end slopes outside them. The model solves each replica node for the current code by bisection between 0 and vdd: pull-up into rzq (rref_ohm, or no current with the reference open), and pull-down against the pull-up at its code. The comparator compares the node with vmid = vmid_ratio · vdd plus its offset.

## Timing against the logic

The model works a half-word at a time.

- On each rising edge of ck2q it takes hw_next, as hw_launch does, and forms the edge times of its eight bits with the tap codes present at that edge. hw_next[0] is bit 8k of half-word k.
- On the same edge it decides the eight bits of the half-word launched `latency` edges earlier, with the phase codes present at that edge. The latency is a whole number of half-words, one more than the largest sampling delay of the clock-path table needs, so every edge that can reach a sampling instant has been launched.
- On the next rising edge of rck2 it presents rd[7:0], rd[0] first in time. The two receive dividers each draw a start state of 0 or 1 from the seed, which moves the half-word boundary by 2 × state(rck4) + 4 × state(rck2) bits. The program prints this rotation as rd_rotation.

A change of phsel or fine moves every later sampling instant at once. The decided stream then skips or repeats up to two bits, as the transistor lane does, and the checker relocks in the settle words. The comparator decides on each rising edge of zq_strobe while zq_en is high, from the zpu, zpd, zq_sel and zq_swap present then, and zq_cmp holds between strobes. With zq_swap high the inputs are exchanged, and the offset stays on the comparator's positive input, so a search and its swapped repeat see the offset with opposite signs.

## Parameter file

Plain text, one table a block. A table starts with `block NAME` and ends with `end`. Inside, each line is a key followed by one or more numbers, except `corner`, `run` and `source`, which take the rest of the line as text. `#` starts a comment. Every table carries `corner`, `run` (the command that made it) and `source` (schematic, or model for a figure that is not a simulation). Lists of numbers may continue over lines that start with `+`. Units are in the key's name.

| Block | Keys |
|---|---|
| lane | vdd_v, ui_ps |
| tx_pe | ck_to_q_even_rise_ps, ck_to_q_even_fall_ps, ck_to_q_odd_rise_ps, ck_to_q_odd_fall_ps; tap1_ps (16 values, code 0 to 15), tap2_ps (8), tap3_ps (8) |
| pad_step | dt_ps, v_low_mv, rise_mv (values from t = 0), fall_mv, xtalk_rise_mv, xtalk_fall_mv; t = 0 where the pre-driver input crosses vdd/2 |
| clock_path | select_ps (8, phsel 0 to 7), fine_ps (8, fine 0 to 7), clock_delay_ps (ph0 at tx_clkin to RCK at the slicer, select 0 and fine 0) |
| slicer | aperture_ps (sampling instant after RCK crosses vdd/2), offset_mv |
| zq_replica | vnode_v (3 voltages), ipu_ma_CODE and ipd_ma_CODE for CODE 0 to 63 (3 values each, current at each node voltage), rref_ohm, vmid_ratio |
| zq_comp | offset_mv, sigma_mv |
| channel | loss_db_8ghz |

The signs of the tables are as follows.

- rise_mv is the change of the RX pad minus vref after a rising victim edge, and fall_mv the drop after a falling one. Both settle to a positive swing.
- xtalk_rise_mv is the change at the victim after an aggressor's rising edge, and xtalk_fall_mv the change after its falling edge with its sign reversed, so that a linear channel gives equal tables.
- The four pad_step lists have the same length, at most 8192 points.
- ipu_ma_CODE is the current that the pull-up replica sources into its node, and ipd_ma_CODE the current that the pull-down replica sinks from it, both positive, at the three voltages of vnode_v in rising order.
- zq_comp's offset_mv is added to the comparator's positive input.

A missing table or key, a key of the wrong length, a number that does not parse, a table or key that the model does not know, tables at different corners, or a value that makes the model meaningless (ui_ps other than 62.5, a step that does not settle to a positive swing, vnode_v not rising) stops the program with exit status 2 and a message that names the line or key.

## Program

    build/rocpet_model --params FILE [--case NAME | --calibrate-only | --codes PE1,PE2,PE3,PHSEL,FINE]
                       [--rref-open] [--comp-offset-mv X] [--clock-shift-ps X] [--ddj-tap1-ps X]
                       [--seed N] [--trace FILE] [--eye FILE]

| Option | Effect |
|---|---|
| --params FILE | parameter file (required) |
| --case NAME | run bench_case(NAME) of tb/cases.c instead of the link-up |
| --calibrate-only | reset, set-up and calibration only, on the tables lane, zq_replica and zq_comp, below |
| --codes PE1,PE2,PE3,PHSEL,FINE | calibration, then these codes through the override registers instead of training, below |
| --rref-open | no current into rzq |
| --comp-offset-mv X | X mV added to zq_comp's offset |
| --clock-shift-ps X | X ps added to every sampling instant, to move the eye across one UI |
| --ddj-tap1-ps X | known data-dependent shift: every step response is replaced by an ideal step at the rise table's half-swing time with its final value, crosstalk is dropped, and the tap-1 example edges (b(n−1) ≠ b(n−2)) arrive X ps early, so the emphasis search should pick the tap-1 code whose shift is nearest X |
| --seed N | draw of the receive divider start states (default 1) |
| --trace FILE | scan points of the run, below |
| --eye FILE | the model's eye at the codes in force when the run ends, below |

The harness drives ck1 at 1 GHz (rising at 0 ns), ck2q at 2 GHz rising 125 ps after ck1, and rck2 at 2 GHz at the phase of the clock path at phsel 0 and fine 0. Inputs of the logic change half a ck1 period away from the edge that samples them. apb_write and apb_read run the setup and access phases on two ck1 cycles and return PSLVERR as it stands in the access phase. A run that passes 2 ms of simulated time stops with exit status 2, so a time-out in the logic that never fires cannot hang the caller.

Without --case the program calls rocpet_link_up() and prints `name = value` lines: zpu, zpd, pe1, pe2, pe3, phsel and fine (the codes on the logic's ports), slip (TRAINSTAT), cal_done, cal_timeout, train_done, train_timeout and link_up (STATUS), rd_rotation, linkup_us (LINKTIME in microseconds, given only with the link up) and simulated_us. It exits 0 only when LINK_UP is set, rocpet_link_up() returned 0 and the reference is not open. With --rref-open it always exits 1, because the link cannot come up, and the flags show whether calibration ended in its time-out. With --case it prints `failures = N` and exits with the number of failed checks (255 for more). Exit status 2 means the program could not run: a bad option or parameter file, a file it could not write, PSLVERR on a register it reads, or the 2 ms bound. --case, --calibrate-only and --codes exclude one another.

### Calibration alone

With --calibrate-only the program calls rocpet_bring_up_calibration(), the reset, set-up and calibration with which rocpet_link_up() begins, and stops when STATUS shows cal_done or cal_timeout. It reads only the tables lane, zq_replica and zq_comp. Other tables may stand in the file and are neither read nor refused, though the file must still parse as a whole. A missing table of the three, or a missing, garbled or unknown key inside them, stops the program with exit status 2 as in a full run. The data path stays off: the model takes no half-word and forms no pad waveform, and rck2 runs in phase with ck1, since the clock-path table is absent. The options that act on the data path (--eye, --trace, --clock-shift-ps, --ddj-tap1-ps, --seed) are refused with exit status 2.

The program prints zpu, zpd, cal_done, cal_timeout and simulated_us, and exits 0 when cal_done is set and 1 otherwise, so with --rref-open it exits 1 with cal_timeout = 1. The calibration takes the same ck1 cycles as in the link-up, so the codes are the same. On three-table files cut from the committed parameter files it gave zpu / zpd of 32 / 32 at tt, 53 / 50 at ss and 17 / 17 at ff after 1.079 µs of simulated time, equal to the link-up on the full files, and the same held at comparator offsets of −8, −4, +4 and +8 mV (model).

### Fixed codes

With --codes the program runs the same calibration and then calls rocpet_force_codes(), which writes PE and PHASE and sets CTRL.PE_OVR and CTRL.PHASE_OVR with TX_PRBS kept, as a user overrides the trained codes. Training is not started, because a running training drives the codes itself. The link then runs for one scan point's settle and count (DWELL.SETTLE plus DWELL.WORDS words at the values of the link-up) at the new codes, and --eye writes the eye at them. zpu and zpd stay at the calibration result. --clock-shift-ps, --ddj-tap1-ps, --seed and --trace act as in the link-up.

The list is five decimal integers separated by commas, in the order pe1, pe2, pe3, phsel, fine, with pe1 from 0 to 15 and the others from 0 to 7. Any other list stops the program with exit status 2 and a message before the run starts. The program prints zpu, zpd, pe1, pe2, pe3, phsel and fine from the logic's ports, then cal_done, cal_timeout and simulated_us. It exits 0 when cal_done is set and the ports hold the requested codes, and 1 otherwise. The codes are forced even when calibration fails, so the eye file shows them in either case.

At tt (model/params/tt.txt, model) the eye at codes 0,0,0,0,0 gave sample_offset_ps 56.4371. At phsel 1 it gave 9.2110, which is 15.274 ps later modulo one UI, the select_ps[1] of the file (15.2739). A clock shift of +5 ps gave 61.4371.

## Trace and eye files

The trace has one row a scan point, with a header row of column names. A point is the time the data codes (phsel, fine, pe1, pe2, pe3) stayed unchanged, so the first point also holds calibration.

| Column | Meaning |
|---|---|
| phsel, fine, pe1, pe2, pe3 | codes of the point |
| errors | decided bits that differ from the sent bits, at whichever of three neighbouring alignments gives fewest, as a locked checker counts them |
| bits | bits decided at the point, settle words included |
| delay_ps | select(phsel) + fine(fine) |
| end_us | simulated time at the end of the point |

The error count is the model's own and not the logic's PRBS register, and it includes the settle words.

The eye file gives the pad waveform over one PRBS7 period with both aggressors, after enough earlier periods for every edge to settle. Its header lines are ui_ps, sample_offset_ps (the sampling instant after the bit's boundary), slicer_offset_mv, codes (pe1 pe2 pe3 phsel fine), and ideal_channel. A bit's boundary is n·UI plus the mean ck_to_q plus the rise table's half-swing time. Then come rows of `bit value crossing_ps sample_mv`: the crossing of vref by the transition into the bit relative to its boundary (none when the bit repeats the one before or the pad does not cross within half a UI of the boundary), and the pad minus vref at the bit's sampling instant. rocpet/margin.py reads this file.

## Services to the C code

tb/harness.h lists the services. Besides APB, time and reset, the bench cases can query and set the model while a case runs.

| Function | Returns or does |
|---|---|
| model_delay_ps(phsel, fine) | select(phsel) + fine(fine) |
| model_eye_centre_ps() | the centre of the model's eye at the current codes, on the same axis, modulo one UI, with crossings taken at the slicer's offset; −1 when the eye is closed |
| model_fine_step_ps() | (fine(7) − fine(0)) / 7 |
| model_ideal_zpu(), model_ideal_zpd(zpu) | the code whose replica node lies nearest vmid, without comparator offset |
| model_tap_ps(tap, code) | tap_k(code) |
| model_write_eye(path) | writes the eye file at the current codes |
| model_set_rref_open, model_set_comp_offset_mv, model_set_clock_shift_ps, model_set_ddj_tap1_ps | the command-line options |
| logic_outputs_at_reset() | 1 when zpu and zpd read 32, the tap, phase and calibration outputs 0, link_up 0, pready 1 and pslverr 0; each output that differs is printed |

## Use

`make build` runs `make rtl` (lint and Yosys) and builds the program. `make train` runs it at model/params/tt.txt, or with CORNER=ss or ff at build/params_CORNER.txt or model/params/CORNER.txt, prints the codes and link-up time, and draws the scan in build/train/training_CORNER.png with rocpet/training_plot.py. `make train CASE=rref_open` runs with the reference open and fails, printing whether calibration ended in its time-out with cal_done clear. Any other CASE runs that bench case.

We have run the program on development parameter files only, none of them committed: one of hand-made numbers of plausible size, and one that a development run of the train bench wrote at tt from schematic decks. A link-up took 23 to 26 µs of simulated time and 0.3 to 0.6 s of CPU, and the open-reference run 51 µs and about 1 s. The model's figures at each corner are printed by the train bench, which runs this program on the parameter file that it writes.
