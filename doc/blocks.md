# Blocks and netlist rules

Every leaf block is one hand-written subcircuit in spice/, named after its file. The levels above the leaves (tx_pe, tx_ser, tx_lane, rx_lane, rocpet_lane) are subcircuits in spice/ too, and the decks include them. They are not listed as cells in the sign-off configuration, because a listed parent hides its child.

## Netlist rules

- Ports are listed signals first, then the supplies `vdd vss` of the block's domain. The levels wire vdd to vdd_tx, vdd_clk or vdd_rx.
- A bus is written as one port per bit, most significant bit first (`code3 code2 code1 code0`).
- A device is written as the kit's cells write it, with a length and a fin count, and carries its own threshold draw:
  `Nn1 out in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}`.
  The deck defines `sigvt` (15 mV) and signoff's header sets the seed, so every run is repeatable. Device names start with N.
- Every device line has a short comment beside it with the reason for its size.
- Every net that a wire runs on carries 0.15 fF to vss, `{0.15f*cscale*wscale}`. A clock spine (a clock that leaves its block or feeds more than four gates) carries 2 fF, `{2f*cscale*wscale}`. A node shared by diffusion inside a series stack gets no wire load.
- ASAP7 has no resistor, capacitor or diode. Ideal R and C stand for them and are scaled by the corner, `{100*rscale}` and `{150f*cscale}`. The external calibration resistor takes `rref_err` and no rscale.
- No ideal source, switch, controlled source or delay appears inside a block. A block holds transistors and scaled passives only.
- Codes are static logic levels. A block decodes its own code bits with its own gates.

## Benches

Benches feed clocks and data from sources behind a resistor, so every input has a real source impedance and real edges. The resistor is the output resistance of the kit buffer that the source stands for, and the source's edge and delays are those that give the input the kit buffer's edge and timing on a copy of the same load, from a short deck of the same run or a measurement stated in the bench (doc/bench_cost.md). Clocks are B sources whose edges have the shape of a tanh, and data are B sources with pwl(time, ...), because a pulse or PWL source sets breakpoints and ngspice cuts its time step after each one (rocpet/sources.py). A tanh edge slower than about 15 ps stops short of the rails at 8 GHz, so the slicer-offset clock and the zq strobe are linear ramps of pwl(time, ...). The tx_pe tap sweeps of the train bench keep pulse clocks through the kit buffer at tt and ss, where their breakpoints let the deck run at a 2 ps step, and the lane's aggressors are sources behind the victim driver's calibrated impedance with its edge (doc/lane_cost.md). Every deck runs with KLU, except a deck with a .noise analysis, which KLU breaks. Each block is loaded by its next stage or by a copy of that stage's input. Decks start with a title line, include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, define `sigvt`, and run ngspice in batch mode with one thread (rocpet/spice.py does this). A run that fails, aborts or leaves a measurement empty stops the bench with a non-zero exit.

## Port table

| Block | Ports | Function |
|---|---|---|
| tx_clkin | in out vdd vss | bench phase receiver and spine buffer, 2 fF spine |
| hw_launch | d7..d0 ck q7..q0 vdd vss | eight TSPC flops on the ck2q spine that launch the half-word (d is hw_next from the RTL, q is hw) |
| div2 | ck q qb vdd vss | TSPC divide-by-2, true and complement |
| ck_retime | d ck q qb vdd vss | TSPC flop that retimes a divided clock on the rising edge of a faster one (ck2q, rck4q, rck2q) |
| ser2_5latch | d0 d1 ck ckb q vdd vss | five-latch 2:1 cell (8:4 and 4:2) |
| pe_detect | (see the file) | half-rate D[-1] XOR D[-k], k = 2, 3, 4 |
| pe_delay | ck code3 code2 code1 code0 cko vdd vss | clock delay by 4-bit switched load |
| pe_capbank | node en code2 code1 code0 vdd vss | 3-bit MOS-capacitor bank on a sampling-clock node |
| ser2_pe | (see the file) | final 2:1 with clock select, bank enables reset by the sampling clock, TSPC latches with reset middle nodes |
| tx_predrv | d zpu5..zpu0 zpd5..zpd0 gpb gp5..gp0 gnb gn5..gn0 vdd vss | per-leg pre-driver with leg enables (gpb and gnb drive the base leg) |
| tx_driver | gpb gp5..gp0 gnb gn5..gn0 pad vdd vss | SST driver, fixed base leg plus 6 binary trim legs |
| clk_phmux | ph7..ph0 phsel2 phsel1 phsel0 ck vdd vss | 8:1 phase mux |
| clk_finedly | ck fine2 fine1 fine0 ckd vdd vss | 3-bit switched-load delay |
| rx_term | pad vref vdd vss | 100 ohm to each rail, decoupled replica midpoint |
| rx_clkbuf | pad rck rckb vdd vss | AC-coupled resistive-feedback clock buffer |
| slicer | inp inn ck outp outn vdd vss | StrongARM latch |
| srlatch | s r q qb vdd vss | NAND SR latch holding the decision |
| des_1to2 | d ck q1 q0 vdd vss | 1:2 flop demultiplexer |
| des_2to4 | d1 d0 ck q3 q2 q1 q0 vdd vss | 2:4 flop demultiplexer |
| zq_replica | zpu5..zpu0 zpd5..zpd0 en sel rzq node sense vmid vdd vss | quarter-scale pull-up copy on rzq, a second pull-up copy and the pull-down copy meeting at node, midpoint divider to vmid; sense carries rzq when sel is 0 and node when sel is 1; everything is off when en is low |
| zq_comp | inp inn swap strobe out vdd vss | StrongARM comparator with SR latch and swappable inputs; out is 1 when the selected positive input is higher |

## Levels

| Level | Ports | Contents |
|---|---|---|
| tx_pe | de do ck ckb pe1_3..pe1_0 pe2_2..pe2_0 pe3_2..pe3_0 q vdd vss | pe_detect, two pe_delay, four pe_capbank, ser2_pe |
| tx_ser | hw7..hw0 ck ckb pe codes q ck2q ck1 vdd_tx vdd_clk vss | dividers, ck2q, 8:4 and 4:2 ser2_5latch, tx_pe |
| tx_lane | bench phases, hw_next, codes, pads, clocks out, supplies | tx_clkin x8 for the mux and x2 for the serialiser's ph0 and ph4, hw_launch, tx_ser, data and clock pre-drivers and drivers, phase mux, fine delay, pad capacitance |
| rx_lane | pad_d pad_ck vref rck rckb dec_e dec_o rck2 rd7..rd0 vdd vss | pad capacitance, two rx_term, rx_clkbuf, dividers, rck4q and rck2q, two slicers and srlatches, deserialiser |
| rocpet_lane | tx_lane and rx_lane of one slice | the IP without channel |

Bit order: within each half-word launched on a rising edge of ck2q, hw0 leaves the transmitter first and hw7 last. At the receiver, rd0, rd2, rd4 and rd6 come from the slicer on RCK and rd1, rd3, rd5 and rd7 from the slicer on RCKB, and rd0 to rd7 are in the order in which the bits arrived within one rck2 period. The word boundary is set by the receive dividers' start state, and the RTL bit slip removes it.
