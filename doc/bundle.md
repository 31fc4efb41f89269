# Sixteen-lane bundle

The bundle places sixteen ROCPET lanes beside one forwarded clock. Each lane keeps its own data path, logic and PRBS7 checker, and all of them are sampled by the one clock line, whose phase select is shared. A lane's own deskew is a copy of clk_finedly on its receive clock for the part of its skew below one UI and the RTL bit slip for whole UIs.

The bundle exists on the real-number model only. `make bundle` builds sixteen copies of the lane's logic (rtl/) and of the lane model (model/rocpet_model.sv), both unchanged, under one top (model/rocpet_bundle.sv) with its own harness (tb/bundle.cpp), and links the C training code of sw/ as it is. The program is build/rocpet_bundle. Nothing of the lane program, the benches or the sign-off changes. No transistor deck of the bundle has been written or run.

## Clocking and deskew

| Part | Shared by the bundle | Per lane |
|---|---|---|
| transmit clocking | eight phase receivers, clk_phmux, clk_finedly held at code 0, clock pre-driver and driver | spine receivers of ph0 and ph4, dividers and ck2q retiming of the serialiser |
| line and receiver | clock line, its rx_term and rx_clkbuf | data line, rx_term, slicers, latches, dividers, deserialiser |
| deskew | phsel, trained on lane 0 | one receive-side clk_finedly on RCK and one on RCKB, steered by the lane's fine code; bit slip |
| logic | | registers, calibration, training sequencer, PRBS7 generator and checker |

We put the per-lane fine stage on the receive side for two reasons.

- The training sequencer and its emphasis search assume that a higher fine code samples later against the data. A stage on the lane's receive clock keeps that sign, and it is a copy of a block whose table the train bench already measures, so the lane model's equations hold with the lane's own code in place of the clock's.
- A stage on the data launch would reverse the sign, so the codes would have to be wired inverted. It would also move the lane's whole transmit clock tree, which clocks that lane's logic, every time training changes a code.

The stage costs two copies of clk_finedly a lane on vdd_rx. Its delay is not tracked by the transmit clock path, so a change of vdd_rx or temperature after training moves each lane against the shared clock. The model does not include that drift.

The stage covers fine(7) of the clock-path table, which is 24.3 ps at tt, 34.8 ps at ss and 17.6 ps at ff, while the part of a lane's skew below one UI can lie anywhere in 62.5 ps. Because the phase is shared, a lane whose eye centre lies outside its fine range samples off centre, by up to half of what the range leaves uncovered. The sampling margins below show this. A stage with one UI of range would centre every lane.

## Model of the bundle

Each lane's data line arrives skew_ps later than the clock line. The lane model takes this as its sampling instant moved skew_ps earlier, through its clock-shift option. The skews are drawn uniformly within ±1 UI (±62.5 ps) from a fixed 64-bit generator and the seed (1 unless set), so a seed gives the same skews on every machine.

- Every lane leaves reset five ck1 cycles after the one before, so its PRBS7 starts 80 bits further on.
- Every lane draws its own receive divider start state (seed 16·s + lane + 1), which rotates its words differently.
- Lane 0's phsel output drives the shared phase of every lane model, and each lane's fine output drives its own stage. The phsel outputs of lanes 1 to 15 reach no block.
- The stage's insertion delay at code 0 is common to all lanes. It only moves the phase that lane 0's training finds, and the model leaves it out.
- Each lane sees the lane bench's two aggressors on its own bit grid. Crosstalk between bundle lanes with their different skews is not modelled.

## Training

The bundle comes up in four steps.

1. The lanes leave reset one after another. Every lane is set up and calibrates its own driver, all at once.
2. Lane 0 runs the whole training of the logic (phase scan, emphasis search, re-centring and word alignment). Its phsel becomes the bundle's phase, and its emphasis codes are later given to every lane, since all lanes have the same channel model.
3. Lanes 1 to 15 hold lane 0's emphasis codes and the bundle's phase through the PE and PHASE override registers and scan their fine codes 0 to 7, all lanes at once. Each point settles 32 words and counts PRBS7 errors over 256 words in the PRBS register.
4. Every lane counts PRBS7 errors over 4,096 words (65,536 bits) at its codes.

A lane takes the clean code farthest from every erroring code of its scan, and the code nearer the middle of the range on a tie. A band narrower than a fine step can fall between two points, so a lane whose scan shows no error scans again with tap 1 at full code, which delays the tap-1 edges by about two fine steps and widens the band. The crossing at the trained codes then lies between the widened run's first erroring point and the clean point before it, and both are avoided. When the widened run starts at code 0, the whole run is avoided. A lane that shows no error even then has its band outside the fine range and takes code 3.

The training sequencer cannot train a lane at a held phase, because it always scans phsel and then samples two phase steps after the band. The fine search of step 3 therefore runs in the bundle's harness through the registers, and the bit slip of lanes 1 to 15 stays at 0, since only the sequencer's alignment step sets it. These lanes carry PRBS7 without errors, because the checker locks at any bit rotation, but their words are not aligned and LINK_UP stays clear. The program counts a lane as linked when it is calibrated, has a fine code, and its checker is locked with a count of 0 over the check. It prints the lanes with LINK_UP set apart, as lanes_word_aligned. A mode of the sequencer that keeps phsel at the PHASE register, scans fine only and then aligns would let the logic train each lane's fine code and slip itself.

The program exits with 1 when a lane is not linked or the bundle counts an error, and with 2 when it cannot run (a bad option or parameter file, PSLVERR, or the 2 ms bound).

## Results

Run: `make bundle`, which is corner tt, seed 1 and a spread of ±1 UI, on the model with the parameters of model/params/tt.txt (`make params` at commit 0e7103f) and the logic of that commit. The bundle's phase came out at 4, the emphasis codes at 3, 1, 0 and zpu / zpd at 32 / 32. All 16 lanes linked with 0 errors in 1,048,576 bits, and lane 0 alone is word-aligned. The bundle was up 36.3 µs after the first reset release, and lane 0's LINKTIME read 29.5 µs. The eye width is that of the model's eye at the shared codes, so it is the same for every lane. The height and the margins are taken at each lane's own sampling instant.

| Lane | Skew, ps | Fine | Slip | Eye width, UI | Height at the sampling instant, mV | Margins left / right, ps | Errors / bits |
|---|---|---|---|---|---|---|---|
| 0 | −16.5 | 6 | 6 | 0.953 | 220.2 | 28.2 / 31.3 | 0 / 65536 |
| 1 | +3.3 | 7 | not trained | 0.953 | 146.8 | 11.9 / 47.7 | 0 / 65536 |
| 2 | +29.7 | 3 | not trained | 0.953 | 234.5 | 34.1 / 25.5 | 0 / 65536 |
| 3 | +24.1 | 3 | not trained | 0.953 | 246.3 | 39.7 / 19.8 | 0 / 65536 |
| 4 | +46.4 | 3 | not trained | 0.953 | 181.3 | 17.4 / 42.1 | 0 / 65536 |
| 5 | −4.4 | 7 | not trained | 0.953 | 191.3 | 19.6 / 40.0 | 0 / 65536 |
| 6 | −38.8 | 3 | not trained | 0.953 | 246.8 | 40.0 / 19.5 | 0 / 65536 |
| 7 | −37.6 | 3 | not trained | 0.953 | 244.5 | 38.8 / 20.7 | 0 / 65536 |
| 8 | −40.9 | 3 | not trained | 0.953 | 250.6 | 42.2 / 17.3 | 0 / 65536 |
| 9 | −29.9 | 3 | not trained | 0.953 | 227.7 | 31.2 / 28.4 | 0 / 65536 |
| 10 | +32.9 | 3 | not trained | 0.953 | 227.0 | 30.9 / 28.7 | 0 / 65536 |
| 11 | +52.4 | 7 | not trained | 0.953 | 212.4 | 25.4 / 34.2 | 0 / 65536 |
| 12 | −45.2 | 0 | not trained | 0.953 | 239.1 | 36.1 / 23.4 | 0 / 65536 |
| 13 | +58.0 | 7 | not trained | 0.953 | 191.9 | 19.7 / 39.8 | 0 / 65536 |
| 14 | −33.2 | 3 | not trained | 0.953 | 235.5 | 34.5 / 25.0 | 0 / 65536 |
| 15 | −5.8 | 7 | not trained | 0.953 | 197.2 | 21.0 / 38.5 | 0 / 65536 |

The same run at the other corners (`make bundle CORNER=ss` and `CORNER=ff`, model, with model/params/ss.txt and ff.txt) gave these figures.

| Corner | Phase, emphasis | Lanes linked, errors / bits | Smallest margin | Lowest height at the sampling instant | Bundle up after |
|---|---|---|---|---|---|
| tt | 4; 3, 1, 0 | 16, 0 / 1,048,576 | 11.9 ps | 146.8 mV | 36.3 µs |
| ss | 2; 3, 0, 0 | 16, 0 / 1,048,576 | 17.5 ps | 141.5 mV | 31.5 µs |
| ff | 2; 2, 0, 0 | 16, 0 / 1,048,576 | 10.7 ps | 208.9 mV | 32.0 µs |

With the logic of the bundle's first commit, bc8100a, and the parameter files of `make params` at commit a7e4cfc, we also ran seeds 1 to 8 at each corner (24 runs of build/rocpet_bundle, model). Every run linked all 16 lanes with 0 errors. The smallest margin of a run lay between 10.3 and 14.6 ps at tt, 14.9 and 17.1 ps at ss, and 7.8 and 15.5 ps at ff, close to the bound that the fine range sets. That bound is a half-eye of about 30 ps less half of the UI that the range leaves uncovered, 10.9 ps at tt, 16.1 ps at ss and 7.6 ps at ff. The bundle was up after 30.6 to 46.4 µs. The model has no noise or jitter here, so these counts prove no error rate.

## Energy per lane

The energy comes from the transistor lane (schematic) at tt in the clean-clone sign-off at commit 0e7103f, as its lane bench printed it: vdd_tx 0.1081, vdd_clk 0.1417 and vdd_rx 0.3306 pJ/bit, 0.5805 pJ/bit in all (`make bundle CORNER=C BUNDLE_LANE_LOG=` that run's lane log). rocpet/bundle.py forms the energy per lane as the data share, plus the clock share over 16 lanes, plus the per-lane stage.

| Split | Data share | Clock share | Stage | Per lane |
|---|---|---|---|---|
| by domain, vdd_clk shared | 0.4387 | 0.1417 / 16 | 0.0049 | 0.453 pJ/bit |
| with the clock line's receive termination shared too | 0.2856 | 0.2948 / 16 | 0.0049 | 0.309 pJ/bit |

The figures behind the two estimates are these.

- The clock line's split termination draws 2.45 mW from vdd_rx under a 50 ohm driver at 0.7 V with nominal resistors, which is 0.153 pJ/bit at 16 Gb/s. This is computed, not simulated.
- The stage is two copies of clk_finedly switching 10.07 fF each at full code, the capacitors of its netlist (banks, node wires and output spine), once per 8 GHz cycle. The devices' own capacitance is left out, so this is a lower bound. Four times the figure would add 0.015 pJ/bit.
- vdd_clk also feeds clocking that stays per lane (the ph0 and ph4 spine receivers and the serialiser's dividers), which the first split counts as shared. rx_clkbuf stays in the data share in both. The lane prints no figure per block, so neither is split out.

At ss and ff, with the lane bench's ss and ff runs of the same sign-off and the corner's vdd, the two splits give 0.374 and 0.245 pJ/bit at ss and 0.563 and 0.404 pJ/bit at ff.

## Use

`make bundle` builds the program if needed, runs it at model/params/tt.txt, and prints the lane table, the table above and the energy. CORNER=ss or ff runs it at that corner's parameter file. BUNDLE_SEED and BUNDLE_SPREAD_UI set the skew draw, and BUNDLE_LANE_LOG names another lane log for the energy (by default the lane bench's log of the corner in the last sign-off's run folder, build/signoff/rocpet). make stops with an error when a lane is not linked, the bundle counts an error, or the table or the energy cannot be formed. The lane log exists only after a sign-off run (`make signoff` or .ci/run), so on a fresh clone without one the energy step fails and says so.

| Option of build/rocpet_bundle | Effect |
|---|---|
| --params FILE | parameter file (required) |
| --seed N | seed of the skew draw and the divider draws (default 1) |
| --spread-ui X | skews drawn within ±X UI (default 1, at most 4) |
| --check-words N | words of the final PRBS7 count a lane (default 4096) |
| --eye-dir DIR | writes eye_laneK.txt for each lane, the model's eye at its codes |

The bundle has no sign-off bench.
