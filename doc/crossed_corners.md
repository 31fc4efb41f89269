# Crossed corners and split supplies

The locked corners tie each transistor process to one supply, one temperature and one spread of the ideal passives. The ss corner runs at 0.665 V and 105 °C with resistors 15% high and capacitors 10% high, and ff at 0.735 V and 0 °C with both low. The specification's ranges (0.7 V ±5%, 0 to 105 °C, resistors ±15%, capacitors ±10%) also allow the crossings below, which the locked corners do not hold. We ran the shortest bench of every block once at each crossing, outside CI, and ran the split supplies of design review case L3 on rx_term at ss.

Every figure in this note comes from ngspice on the transistor schematics with the fixed-seed threshold draws (no layout exists), except the train bench's model rows (calibrated codes, link-up time, horizontal margin, the model's eye), which come from the real-number model on the block decks of the same crossing. The offset bench appeared in the sign-off configuration while these runs were under way, so it was run at the crossings too.

## Crossings

| Crossing | Folder | Process | vdd | Temperature | rscale | cscale | rref_err |
|---|---|---|---|---|---|---|---|
| 1, ss cold | ss_cold | ss | 0.665 V | 0 °C | 1.15 | 1.10 | +0.01 |
| 2, ff hot at low supply | ff_hot_low | ff | 0.665 V | 105 °C | 0.85 | 0.90 | −0.01 |
| 3, ss with low passives | ss_fast_rc | ss | 0.665 V | 105 °C | 0.85 | 0.90 | +0.01 |
| 4, ff with high passives | ff_slow_rc | ff | 0.735 V | 0 °C | 1.15 | 1.10 | −0.01 |

`signoff sim ... --corner C --at KEY=VALUE` starts from the locked corner C and replaces single entries. `--at temp=`, `--at vdd=`, `--at rscale=` and `--at cscale=` each took effect, and several `--at` options combine. We checked this in two ways. The run folder's header.spice carried `.temp`, `.param vdd`, `.param rscale` and `.param cscale` with the crossing's values and the model file of the corner's process (7nm_SS.pm or 7nm_FF.pm), and a probe bench that printed its environment saw SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_RSCALE and SIGNOFF_CSCALE at the same values, which rocpet.spice passes to the benches. Nothing needed a configuration of its own. Entries that `--at` does not name keep the corner's values, so every crossing runs at wscale 1 with the corner's process and rref_err.

## Results

The locked-corner columns give the same bench at ss and ff for reference. For des, serpe, hwlaunch, zq and train they come from the sign-off of .ci/run on a clean clone at commit a8c141e. The driver, clock-path and channel benches have no row in the sign-off, so their ss and ff columns come from our own runs on the current tree (commands below). The hand-off and offset benches were mended after the first crossed runs, and their locked columns come from the mended benches.

### Train bench

The train bench measures the blocks side by side, runs calibration and training on the model and measures tx_driver at the calibrated codes. Calibration found every pull-up and pull-down code well inside the trim range of 0 to 63, and the impedance at those codes stays within 50 ohm ±10% at every crossing.

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| tap-1 shift at full code | ≥ 5 ps | 6.82 ps | 6.87 ps | 6.24 ps | 7.43 ps | 6.24 ps | 7.38 ps |
| tap-1 largest code step | ≤ 1 ps | 0.531 ps | 0.550 ps | 0.512 ps | 0.540 ps | 0.539 ps | 0.528 ps |
| tap-1 monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| tap-2 / tap-3 shift at full code | ≥ 3 ps | 5.63 / 5.85 ps | 5.10 / 5.16 ps | 6.04 / 6.46 ps | 4.46 / 4.62 ps | 6.03 / 6.36 ps | 4.46 / 4.65 ps |
| calibrated codes zpu / zpd (model) | inside 0 to 63 | 46 / 46 | 23 / 23 | 39 / 39 | 33 / 32 | 53 / 50 | 17 / 17 |
| pull-up / pull-down impedance at those codes | 45 to 55 ohm | 50.56 / 50.27 ohm | 49.65 / 50.01 ohm | 50.90 / 50.57 ohm | 49.56 / 49.85 ohm | 50.87 / 51.15 ohm | 49.79 / 50.57 ohm |
| impedance at the reset code 32, pull-up / pull-down | reported | 59.42 / 59.07 ohm | 44.09 / 44.39 ohm | 55.37 / 55.00 ohm | 50.18 / 49.85 ohm | 64.24 / 62.66 ohm | 40.47 / 41.08 ohm |
| fine-delay range | ≥ 15.6 ps | 32.40 ps | 21.25 ps | 30.74 ps | 19.95 ps | 34.80 ps | 17.64 ps |
| channel loss at 8 GHz | ≥ 3.0 dB at tt | 3.406 dB | 2.704 dB | 2.704 dB | 3.406 dB | 3.406 dB | 2.704 dB |
| link up (model) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| reset to link-up (model) | ≤ 200 µs | 25.80 µs | 23.84 µs | 28.04 µs | 23.84 µs | 25.80 µs | 26.08 µs |
| horizontal margin at 1e-12 (model estimate) | ≥ 0.25 UI, stretch | 0.840 UI | 0.875 UI | 0.838 UI | 0.862 UI | 0.838 UI | 0.873 UI |
| trained pe1 / phsel / fine (model) |  | 4 / 3 / 6 | 1 / 2 / 5 | 0 / 4 / 5 | 1 / 2 / 5 | 4 / 3 / 5 | 0 / 3 / 4 |
| model eye width |  | 0.935 UI | 0.970 UI | 0.934 UI | 0.958 UI | 0.934 UI | 0.969 UI |
| model eye height |  | 184.6 mV | 218.5 mV | 199.4 mV | 224.5 mV | 174.9 mV | 254.5 mV |

The channel-loss row exits the bench with status 1 at crossings 2 and 3, whose passives are those of the locked ff corner. The limits hold that row at tt alone, because the channel spreads with its R and C like every ideal passive, and `signoff sim --corner` judges a row at whatever corner it is given. The figure (2.704 dB) is the locked ff corner's.

### Driver

Codes nearest 50 ohm from the driver's own impedance sweep, with the plan's targets for the trim range and the code step. The trim range is tightest at the locked ss corner, whose lowest impedance is 46.3 ohm and whose codes sit 8 and 11 codes below the top. Every crossing leaves more room at both ends.

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| codes nearest 50 ohm, pull-up / pull-down | inside 0 to 63 | 47 / 47 | 23 / 23 | 41 / 40 | 32 / 32 | 55 / 52 | 17 / 18 |
| impedance at those codes, pull-up / pull-down | 45 to 55 ohm | 50.03 / 49.74 ohm | 49.65 / 50.01 ohm | 49.77 / 50.00 ohm | 50.18 / 49.85 ohm | 49.89 / 50.13 ohm | 49.79 / 49.79 ohm |
| impedance at the reset code 32 | reported | 59.42 / 59.07 ohm | 44.09 / 44.39 ohm | 55.37 / 55.00 ohm | 50.18 / 49.85 ohm | 64.24 / 62.66 ohm | 40.47 / 41.08 ohm |
| largest code step within 45 to 55 ohm | ≤ 2 % | 1.15 % | 1.55 % | 1.25 % | 1.37 % | 1.09 % | 1.69 % |
| monotonic in code | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| trim range, lowest / highest impedance | spans 50 ohm | 42.8 / 98.4 ohm | 32.0 / 73.4 ohm | 39.9 / 91.6 ohm | 36.2 / 83.1 ohm | 46.3 / 104.4 ohm | 29.6 / 67.4 ohm |

### Calibration blocks (zq)

The replicas leak most at crossing 2, where the disabled replicas and comparator draw 1788 nA against the 2000 nA bound, the thinnest margin of any row in these runs. The low-threshold legs of ff at 105 °C leak more than those of ss at 105 °C (944 nA).

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| replica tracking of tx_driver, worst code | ≤ 2 % | 0.272 % | 0.217 % | 0.373 % | 0.098 % | 0.286 % | 0.136 % |
| codes from the replica tables, pull-up / pull-down |  | 46 / 46 | 24 / 24 | 39 / 39 | 33 / 32 | 54 / 52 | 18 / 19 |
| codes to the nearer end of the trim range | ≥ 4 | 17 | 24 | 24 | 30 | 9 | 18 |
| vmid over vdd | 0.498 to 0.502 | 0.4999 | 0.5006 | 0.4987 | 0.5008 | 0.4990 | 0.5011 |
| current with replicas and comparator off | ≤ 2000 nA | 11 nA | 1788 nA | 944 nA | 25 nA | 944 nA | 25 nA |
| zq_comp offset sigma, 16 draws | ≤ 3 mV | 2.161 mV | 2.319 mV | 2.280 mV | 2.162 mV | 2.276 mV | 2.143 mV |
| comparator swap residual | ±0.5 mV | −0.117 mV | −0.117 mV | −0.078 mV | −0.078 mV | 0.117 mV | −0.078 mV |
| in-system swap residual | ±0.5 mV | −0.004 mV | 0.068 mV | −0.002 mV | 0.012 mV | −0.053 mV | −0.040 mV |
| comparator decision time | ≤ 400 ps | 74.4 ps | 52.6 ps | 72.4 ps | 40.7 ps | 79.5 ps | 41.5 ps |

### Clock path

The fine delay must span more than one phase step plus the crossing band (about 1.3 ps at ff) at every corner, so the largest phase step is given beside the fine range.

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| fine-delay range | ≥ 15.6 ps | 32.40 ps | 21.25 ps | 30.74 ps | 19.95 ps | 34.80 ps | 17.64 ps |
| largest phase step | below the fine range less 1.3 ps | 16.45 ps | 16.25 ps | 16.50 ps | 16.10 ps | 16.54 ps | 16.08 ps |
| smallest phase step |  | 15.05 ps | 15.20 ps | 15.06 ps | 15.32 ps | 15.05 ps | 15.32 ps |
| fine delay monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| largest fine step |  | 4.77 ps | 3.08 ps | 4.48 ps | 2.90 ps | 5.14 ps | 2.55 ps |
| mux delay spread over the eight selects | equal delay | 0.78 ps | 0.54 ps | 0.74 ps | 0.42 ps | 0.76 ps | 0.41 ps |

### Serialiser with phase emphasis (serpe, short deck)

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| smallest gap between the sampling clocks | ≥ 0 ps | 5.46 ps | 4.15 ps | 1.84 ps | 5.01 ps | 2.71 ps | 4.58 ps |
| runts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bit errors / bits compared | 0 | 0 / 140 | 0 / 140 | 0 / 140 | 0 / 140 | 0 / 140 | 0 / 140 |
| edge after a run, code 0 to full code | ±1 ps | 0.380 ps | 0.283 ps | 0.392 ps | 0.152 ps | 0.375 ps | 0.141 ps |
| tap-1 example edge at code 0 | ±0.5 ps | −0.658 ps | −0.363 ps | −0.677 ps | −0.291 ps | −0.720 ps | −0.289 ps |
| tap-1 / tap-2 / tap-3 move at full code | ≥ 5 / 3 / 3 ps | 6.92 / 5.88 / 5.60 ps | 6.87 / 5.26 / 5.00 ps | 6.23 / 6.34 / 5.98 ps | 7.42 / 4.48 / 4.30 ps | 6.25 / 6.26 / 6.01 ps | 7.38 / 4.53 / 4.30 ps |

The tap-1 example edge at code 0 misses its 0.5 ps window at crossings 1 and 3 as it does at the locked ss corner, where the row already stands open. The smallest gap between the sampling clocks falls to 1.84 ps at crossing 3 against 2.71 ps at the locked ss corner. It stays positive, and its cause was not analysed.

### Hand-off (short deck)

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| setup slack 8:4 / 4:2 / 2:1 | ≥ 0 at ss | 40.4 / 54.1 / 57.2 ps | 70.0 / 66.6 / 71.5 ps | 42.4 / 45.4 / 58.7 ps | 73.6 / 76.6 / 78.6 ps | 38.0 / 43.1 / 59.0 ps | 73.8 / 77.7 / 78.4 ps |
| hold slack 8:4 / 4:2 / 2:1 | ≥ 0 at ff | 430.4 / 178.7 / 32.5 ps | 415.7 / 165.5 / 28.5 ps | 429.0 / 178.9 / 40.8 ps | 411.0 / 162.1 / 22.0 ps | 434.4 / 189.3 / 40.5 ps | 410.8 / 160.8 / 22.2 ps |
| bit errors / bits, launch flops to pad | 0 | 0 / 24 | 0 / 32 | 0 / 24 | 0 / 24 | 0 / 24 | 0 / 24 |
| half-word to pad delay |  | 794.7 ps | 784.7 ps | 797.0 ps | 780.5 ps | 799.4 ps | 778.5 ps |

The first runs of the bench stopped at crossings 2, 3 and 4 before they printed their slacks, each for the bench's own power-up (under "What failed" below). The mended bench compares the serial lines from the first half-word launched a whole ck2q period or more after the power-up edge, and the words before it only fill the pipeline. The power-up edge launches fill, so its flop inputs are not checked. A word is compared only when its last bit would still lie inside the run at the longest delay that the check looks for (1.3 ns), and the pattern run is two half-words longer than the pattern. The launch-to-pad delay comes from the compared words after the first. At crossing 2 the dividers power up in their other state, the first compared word is launched 520 ps after the power-up edge, and four words fit in the run. The deck's circuit and the capture sweeps are unchanged.

Every column comes from the mended bench. At the locked corners it moves two slacks by 0.2 and 0.4 ps against the clean-clone sign-off (8:4 setup at ss from 37.8 ps, 8:4 hold at ff from 410.4 ps), because the arrivals are now taken around the captures after the first compared word, and the pad delay by 0.8 and 0.9 ps, because the first compared word no longer counts. At crossing 1, where the first bench passed, the hold slacks moved by 0.3 to 0.7 ps (from 429.9 / 178.0 / 32.2 ps) and the pad delay by 1.4 ps (from 796.1 ps). At crossings 2, 3 and 4 it prints the figures of the trial copies that this note recorded before, except at crossing 2, where it compares 32 bits and puts the pad delay at 784.7 ps (24 bits and 785.0 ps in the copy, which compared from the next word).

### Deserialiser (short deck)

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| bit errors / bits, 20 mV slicer inputs | 0 | 0 / 44 | 0 / 46 | 0 / 44 | 0 / 46 | 0 / 44 | 0 / 46 |
| bit errors / bits, 250 mV slicer inputs | 0 | 0 / 28 | 0 / 34 | 0 / 28 | 0 / 34 | 0 / 28 | 0 / 34 |
| slicer clock-to-output at 20 mV | resolves in 40 ps at ss | 20.2 ps | 12.2 ps | 16.8 ps | 10.6 ps | 16.9 ps | 10.6 ps |
| 1:2 capture against mid-bit, even / odd, 20 mV | within 10 ps | −11.9 / −6.2 ps | −6.4 / −3.0 ps | −10.2 / −4.0 ps | −4.4 / −1.6 ps | −8.0 / −3.8 ps | −5.2 / −2.2 ps |
| 2:4 capture against mid-bit, even / odd, 20 mV | within 10 ps | 30.1 / −33.7 ps | 52.5 / −13.3 ps | 39.4 / −25.6 ps | 49.2 / −15.9 ps | 28.8 / −34.4 ps | 54.4 / −11.1 ps |
| rx_clkbuf duty-cycle error | ≤ 2 ps | 0.29 ps | −0.57 ps | −0.22 ps | −0.79 ps | 0.38 ps | −0.79 ps |
| vref against the line's mid level, equal supplies | ≤ 5 mV | 0.31 mV | 0.42 mV | 0.38 mV | 0.43 mV | 0.32 mV | 0.37 mV |

These des runs were made before the 2:4 capture was moved (a second ck_retime for the even line and a slower capture clock in des_2to4; doc/failures.md), so their 2:4 rows show the earlier design. The 2:4 captures sat 13 to 53 ps from mid-bit at every crossing, against the plan's 10 ps, as they did at the locked corners then. After the change the des bench puts them at −5.4 / +7.3 ps at ss and within 10 ps at ff (doc/sweeps.md); the crossings were not run again. The even line's 1:2 capture, which meets the 10 ps at the locked corners, misses it at crossings 1 and 3 (11.9 and 10.2 ps early at 20 mV). At crossing 1 the slicer resolves 20 mV in 20.2 ps against 16.9 ps at the locked ss corner, which accounts for most of the 3.9 ps move, because a later decision leaves the capture clock earlier in the bit. At crossing 3 the slicer is as fast as at ss, and the cause of the 2.2 ps move was not analysed. The bench shows no bit error at any crossing.

### Half-word launch

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| setup / hold of hw_next | ≤ 125 ps each | 12.5 / 8.3 ps | 9.2 / 4.9 ps | 11.7 / 6.9 ps | 7.6 / 4.7 ps | 12.7 / 6.1 ps | 7.2 / 5.1 ps |
| setup plus hold | ≤ 250 ps | 20.8 ps | 14.0 ps | 18.6 ps | 12.3 ps | 18.7 ps | 12.3 ps |
| clock-to-output | ≤ 60 ps at ss | 23.1 ps | 16.7 ps | 22.7 ps | 14.7 ps | 24.4 ps | 13.9 ps |
| bit errors / bits | 0 | 0 / 40 | 0 / 40 | 0 / 40 | 0 / 40 | 0 / 40 | 0 / 40 |

### Channel

The channel model takes only rscale and cscale, so crossings 1 and 4 repeat the locked ss corner's channel and crossings 2 and 3 the ff corner's.

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| loss at 8 GHz, 50 ohm ports | ≥ 3.0 dB at tt | 3.406 dB | 2.704 dB | 2.704 dB | 3.406 dB | 3.406 dB | 2.704 dB |
| line impedance at 8 GHz |  | 48.76 ohm | 50.19 ohm | 50.19 ohm | 48.76 ohm | 48.76 ohm | 50.19 ohm |
| pulse against inverse FFT of S21 |  | 0.02 % | 0.03 % | 0.03 % | 0.02 % | 0.02 % | 0.03 % |

### Slicer offset

| Figure | Limit or target | 1, ss 0 °C | 2, ff 105 °C 0.665 V | 3, ss low R and C | 4, ff high R and C | ss, locked | ff, locked |
|---|---|---|---|---|---|---|---|
| slicer offset sigma before trim | ≤ 9 mV | 5.936 mV | 6.008 mV | 5.979 mV | 5.944 mV | 5.976 mV | 5.954 mV |
| draws with a trip point | ≥ 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| sigma from the earlier bisection |  | none printed | 6.034 mV | 5.998 mV | none printed | 5.983 mV | 5.955 mV |
| mean trip point |  | 0.074 mV | 0.161 mV | 0.025 mV | 0.263 mV | 0.048 mV | 0.261 mV |
| largest trip point (seed) |  | −14.26 mV (1061) | −15.19 mV (1044) | −15.27 mV (1044) | 14.57 mV (1073) | −15.34 mV (1044) | 14.64 mV (1073) |
| trip point after a 0 less after a 1, seed 1001 / widest |  | −0.111 / −0.252 mV | −0.457 / −0.502 mV | −0.348 / −0.528 mV | −0.244 / −0.274 mV | −0.350 / −0.464 mV | −0.245 / −0.275 mV |
| band of seed 1001's ramp |  | 0.049 mV | 0.344 mV | 0.344 mV | 0.050 mV | 0.248 mV | 0.049 mV |
| draws with a balanced cycle |  | 5 | 0 | 3 | 0 | 5 | 0 |
| cycles a draw, mean / most |  | 17.1 / 20 | 17.2 / 20 | 17.0 / 20 | 17.3 / 21 | 17.2 / 20 | 17.2 / 20 |
| CPU time of the bench | ≤ 180 s | 153.7 s | 175.4 s | 142.2 s | 209.4 s | 200.0 s | 191.2 s |

The first offset runs stopped at crossings 1 and 4 because 1 and 4 of the 100 draws gave no trip point. The bench bisected each draw one 8 GHz cycle a step, and a decision near the trip point depends on the decision before it by more than the search's last bracket of 0.125 mV. At crossing 4, seed 1021 decided 0 at +0.549 mV just after the +63 mV end cycle and 1 at +0.553 mV later in the search. At crossing 1, seed 1029 balanced at −12.967 mV while −12.843 mV decided 0.

The mended bench keeps two brackets for each draw, one for trials that follow a 0 and one for trials that follow a 1, where the history is the bit that the latch holds from the cycle before. Each trial probes the middle of the bracket that its history selects, and its decision also narrows the other bracket, widened by a guard of 0.75 mV. Once the selected bracket is within 0.125 mV, the probe goes 0.25 mV past it, which forces the other decision. The run stops when both brackets are within 0.125 mV, after 14 to 21 cycles (17.0 to 17.3 on average) against 12 before. A draw's trip point is the mean of its two trip points, so sigma is the spread of the offset with the memory of the last decision averaged out. The range is still ±64 mV. The end cycles are gone, since each history must show both decisions anyway, and the first cycle at 0 mV only sets the first history. A draw fails when a history lacks a decision on either side, when a last bracket is wider than 0.19 mV, or when the two trip points lie further apart than the guard. Against a Python model of the search with the two trip points 0.8 to 1.5 mV apart either way (2,000 draws, outside the bench), every draw either failed or found the right trip point.

The two trip points of a draw lie 0.05 to 0.53 mV apart in these runs (0.15 to 0.33 mV at tt), with the one after a 1 always the higher, so a slicer that has just decided 1 needs a little more input to decide 1 again. The ramp of seed 1001, still printed as before, moves 0.05 mV a cycle and shows a band of 0.25 to 0.34 mV at ss and at crossings 2 and 3 but only 0.05 mV at ff and at crossings 1 and 4, where the two trip points of the same draw lie 0.11 to 0.24 mV apart. The cause of that difference was not analysed. The widest difference, 0.53 mV at crossing 3, leaves 0.22 mV to the guard. Sigma moved by 0.03 mV at most against the bisection where both printed, and sits between 5.94 and 6.01 mV against the 9 mV limit at every crossing. At tt the mended bench gave 5.945 mV (5.954 mV in the clean-clone sign-off).

The CPU time follows the machine's load more than the bench. The earlier bench took 128.9 s at tt between the mended one's runs, against 116.3 s in the clean-clone sign-off, and the mended bench took 153.4 and 191.8 s at tt at loads of about 7 and 10. It costs about 1.2 to 1.5 times as much as the bisection, which puts it at 140 to 175 s under the conditions of the clean-clone sign-off, near the plan's 3 CPU-minutes. The runs at crossing 4, ss and ff went over 180 s on the loaded machine.

## Split supplies

rx_term derives vref from vdd_rx by its own 10 kohm divider, while the line settles between levels that follow both dies. The split deck (rocpet.benches.split) drives the victim line through tx_predrv and tx_driver on vdd_tx at the corner's calibrated codes, the pads and the channel of bench/channel.sp, into rx_term on vdd_rx, with both aggressors held low by their drivers. The data rises once and falls once, each level settling for 2 ns. The deck prints the settled high and low levels at the RX pad, their mean (the line's mid level), vref, and vref less the mid level, for equal supplies and for each split.

| Corner, codes zpu / zpd | Case | vdd_tx | vdd_rx | High level | Low level | Mid level | vref | vref − mid |
|---|---|---|---|---|---|---|---|---|
| ss, 53 / 50 (calibrated on the model) | equal | 0.665 V | 0.665 V | 480.6 mV | 183.7 mV | 332.2 mV | 332.5 mV | 0.35 mV |
| | TX high | 0.735 V | 0.665 V | 514.2 mV | 182.1 mV | 348.2 mV | 332.5 mV | −15.67 mV |
| | RX high | 0.665 V | 0.735 V | 500.1 mV | 203.2 mV | 351.6 mV | 367.5 mV | 15.86 mV |
| ss, 55 / 52 (nearest 50 ohm) | equal | 0.665 V | 0.665 V | 481.7 mV | 182.5 mV | 332.1 mV | 332.5 mV | 0.37 mV |
| | TX high | 0.735 V | 0.665 V | 515.6 mV | 181.0 mV | 348.3 mV | 332.5 mV | −15.77 mV |
| | RX high | 0.665 V | 0.735 V | 501.1 mV | 201.9 mV | 351.5 mV | 367.5 mV | 16.00 mV |
| tt, 32 / 32 (nearest 50 ohm) | equal | 0.700 V | 0.700 V | 497.7 mV | 201.4 mV | 349.5 mV | 350.0 mV | 0.47 mV |
| | TX high | 0.735 V | 0.665 V | 503.2 mV | 190.7 mV | 346.9 mV | 332.5 mV | −14.44 mV |
| | RX high | 0.665 V | 0.735 V | 492.3 mV | 212.3 mV | 352.3 mV | 367.5 mV | 15.20 mV |
| ff, 17 / 18 (nearest 50 ohm) | equal | 0.735 V | 0.735 V | 511.7 mV | 222.4 mV | 367.1 mV | 367.5 mV | 0.45 mV |
| | TX high | 0.735 V | 0.665 V | 490.4 mV | 201.1 mV | 345.8 mV | 332.5 mV | −13.25 mV |
| | RX high | 0.665 V | 0.735 V | 483.0 mV | 223.7 mV | 353.3 mV | 367.5 mV | 14.16 mV |

The bench takes the codes nearest 50 ohm from the driver's impedance sweep at the corner unless it is given `--zpu` and `--zpd`. The first block ran with the codes that calibration found on the model at ss in the clean-clone sign-off, through a configuration under /tmp that includes the project's and passes those two options. The codes stay the corner's in every case, while the driver runs on vdd_tx. On silicon the transmit die calibrates at its own supply. At ss with vdd 0.735 V the driver's sweep picks codes 50 / 49 (`signoff sim signoff/rocpet.toml driver --corner ss --at vdd=0.735`), and the split deck at those codes gives −14.92 mV with vdd_tx high, against −15.77 mV at 55 / 52. Calibration on the transmit side therefore moves the error by less than 1 mV.

With the supplies split, vref sits 15.7 to 16.0 mV from the line's mid level at ss, about three times the plan's 5 mV target for rx_term, and 13.2 to 15.2 mV at tt and ff. The error follows half the supply difference times the share of the termination's Thevenin resistance in the loop (57.5 ohm against 50.9 ohm of driver and 22.8 ohm of channel at ss), about 15.3 mV by hand. With equal supplies the error is 0.35 mV, as the des bench prints.

We tried one cheap alternative in a hand deck (forwarded clock on its own driver and line, split supplies, ss): taking vref as the mean of the forwarded clock's RX pad instead of the vdd_rx divider. The clock pad's mean sits 18.6 to 23.5 mV above the data line's mid level, because the 8 GHz clock never reaches its settled levels and its edges are not symmetric. It follows vdd_tx (the spread between the two splits falls from 31.5 mV to 4.9 mV) but its offset is larger than the error it removes, so it is no fix as it stands.

Until vref follows the line, the error goes into the eye budget. The eye height is twice the smaller opening about vref, so a 16 mV error takes about 32 mV from it, against the 237.3 mV that the lane showed at ss with codes chosen by its bench (clean-clone sign-off at commit a8c141e) and the 80 mV limit. The lane at ss with split supplies (`make split CORNER=ss` with the benches and logic of commit 0e7103f, transistors, at the codes trained on the model) carried its bits without error both ways, 280 bits each: vdd_tx 0.735 V with vdd_rx 0.665 V gave an eye of 0.840 UI and 242.2 mV and vref_error_mv = −16.44, and the reverse 0.923 UI and 213.8 mV with +15.27. In the first, training picked pe1, pe2 = 6, 1, and the crossing spread over the same bits grew from 7.00 ps at code 0 to 7.48 ps (emphasis_pays = 0), with the model's eye width 8.4 % from the lane's; in the second it picked pe1 = 1 and the spread fell from 3.43 to 3.21 ps. The first run's code-0 spread is about twice that of the lane at ss with equal supplies (3.63 ps in the clean-clone sign-off at commit 0e7103f). In the 32-bit runs the mean offset of the rising crossings at vref from the UI grid was −2.66 ps against +1.36 ps for the falling ones with vdd_tx high (5 and 4 edges), +1.14 against −1.01 ps with vdd_rx high, and −0.92 against +0.12 ps with equal supplies. vref's offset moves rising and falling crossings apart, no tap removes that part, and the model, whose block decks run at one supply, does not see it. Earlier runs of the same two cases gave 0.852 UI and 239.9 mV, before the aggressor drivers and the deserialiser's capture clock were changed, and 0.924 UI and 214.8 mV.

## What failed

| Crossing | Bench | What failed | Cause | Fix |
|---|---|---|---|---|
| 2 | handoff | The bench stopped with "hw_to_pad_ps has no value, because the line carries wrong bits". q carried all 24 bits right, and every pad edge follows a q edge by 29 to 35 ps. | The divider chain powered up in its other state, so the launch edges sit 227 ps later in the run than at the locked ff corner (second ck2q edge at 610.3 ps against 347.8 ps). The last half-word that serial_check compares then lands its last bit on the pad 89 ps before the end of the run, and serial_check samples one bit fewer than the run holds, so the alignment that q passes with cannot be tried on the pad. | Built: rocpet.handoff.serial_check samples every whole bit and compares only words whose last bit lies inside the run at the 1.3 ns latency bound, and the pattern run is two half-words longer. The mended bench printed 0 errors in 32 bits and the slacks above. A trial copy with the longer run alone had failed the same way, because the longer run admits one more word into the comparison. |
| 3 | handoff | The bench stopped with "hw_to_de_ps has no value, because the line carries wrong bits": 4 of 24 bits wrong at q, 2 of 8 on each of de and do. | The first compared half-word is launched while the dividers are still settling from power-up. ck2q's first periods are 343.0 and 445.6 ps before the steady 500 ps (291.5 and 500.9 ps at the locked ss corner), so that word misses the 8:4 capture. Every later word is right on de, do, q and the pad. | Built: the comparison starts at the first half-word launched a whole ck2q period or more after the power-up edge (rocpet.handoff.settled_start), so the power-up word is fill as well, and the launch-to-pad delay comes from the words after the first compared one. The mended bench printed 0 errors in 24 bits and the slacks above. The lane deck also starts from power-up, so its first compared bits at this crossing should be checked for the same start-up. The lane was not run at a crossing. |
| 4 | handoff | The bench stopped with "launch flop D0 moves within 30 ps of the edge at 89.6 ps". | The first ck2q edge, during power-up, comes 30.0 ps after the launch flops' inputs reach their first level (59.6 ps), on the edge of the check's 30 ps window. The locked ff corner clears it by 0.1 ps (89.7 ps). | Built: the power-up edge is left out of the launch check, since it launches only fill. The mended bench printed 0 errors in 24 bits and the slacks above. |
| 1, 3 | serpe | pe_tap1_code0 at −0.658 and −0.677 ps against ±0.5 ps. | The mismatch of the early and late pe_delay copies, as at the locked ss corner (−0.720 ps in the clean-clone sign-off), where the row already stands open. | None new. |
| 2, 3 | train | Exit status 1 from the channel_loss row, 2.704 dB against 3.0 dB. | The row is held at tt alone, and `signoff sim --corner` judges it at the corner given. These crossings carry the ff corner's passives. | None needed. |
| 1, 3 | des | The even line's 1:2 capture at 20 mV sits 11.9 and 10.2 ps before mid-bit, against the plan's 10 ps (8.0 ps at the locked ss corner). No bit error. | At crossing 1, most likely the slower resolution of the slicer at ss and 0 °C (20.2 ps against 16.9 ps at 20 mV). At crossing 3, not analysed. | A plan target, not a limit. Moving rck4q later by 2 to 4 ps would centre it, with room at ff (5.2 ps early there). Not tried. |
| 1, 4 | offset | The bench stopped: 1 and 4 of 100 draws gave no trip point. | The slicer's decision near its trip point depends on the one before it by more than the last bracket of the bisection (0.125 mV), so the search's decisions are not monotonic in the input. A step from the +64 mV end cycle also left the pad 0.55 mV high at the next trial at crossing 4. | Built: one bracket for trials after a 0 and one for trials after a 1, each to 0.125 mV, and the trip point as their mean (Slicer offset, above). The mended bench found a trip point for all 100 draws at every crossing and at tt, ss and ff. |
| split, ss | split | vref 15.7 to 16.0 mV from the line's mid level against rx_term's 5 mV. | vref follows vdd_rx alone while the line's levels follow both dies (design review case L3). | Carry the error in the eye budget for now. A vref from the forwarded clock's mean was tried and does not help (above). A vref that follows the line, for example one set during training, needs an architecture change and its review. |

No block missed a limit at a crossing that it meets at the locked corners, and the calibration codes stay well inside the trim range at every crossing. One plan target, the 1:2 capture within 10 ps of mid-bit, is missed by up to 1.9 ps at the two ss crossings. The three hand-off runs and two offset runs that stopped before they printed their figures stopped for faults of the benches themselves. Mended, the hand-off bench compared every bit right at crossings 2, 3 and 4, and the offset bench found all 100 trip points at every crossing with sigma between 5.94 and 6.01 mV. The split supplies miss rx_term's 5 mV target by a factor of three.

## Runs

The crossings ran from the project's root, each bench once, with BENCH one of train, driver, zq, clkpath, serpe, handoff, des, hwlaunch, channel and offset:

```
signoff sim signoff/rocpet.toml BENCH --corner ss --at temp=0 --out build/crossed/ss_cold/BENCH
signoff sim signoff/rocpet.toml BENCH --corner ff --at temp=105 --at vdd=0.665 --out build/crossed/ff_hot_low/BENCH
signoff sim signoff/rocpet.toml BENCH --corner ss --at rscale=0.85 --at cscale=0.90 --out build/crossed/ss_fast_rc/BENCH
signoff sim signoff/rocpet.toml BENCH --corner ff --at rscale=1.15 --at cscale=1.10 --out build/crossed/ff_slow_rc/BENCH
```

The locked-corner references of the driver, clock-path, channel and offset benches, and the split supplies:

```
signoff sim signoff/rocpet.toml BENCH --corner C --out build/crossed/C/BENCH    # driver, clkpath, channel, offset; C = ss, ff
signoff sim signoff/rocpet.toml split --corner C --out build/crossed/C/split     # C = ss, tt, ff
signoff sim signoff/rocpet.toml driver --corner ss --at vdd=0.735 --out build/crossed/ss_vdd735/driver
```

The split runs at ss with fixed codes and the forwarded-clock trial ran through configurations under /tmp that include signoff/rocpet.toml and add one bench each (`python -m rocpet.benches.split --zpu 53 --zpd 50`, the same with `--zpu 50 --zpd 49`, and the trial deck). The hand-off copies of crossings 2, 3 and 4, which the mended bench replaced, ran the same way, at the crossing's `--corner` and `--at` options.

The mended hand-off and offset benches ran at tt, ss and ff and at the crossings, a hand-off run beside one other hand-off run and each offset run (two ngspice runs) alone. The earlier offset bench ran once more at tt for its CPU time, just before a second run of the mended one, through a configuration under /tmp that runs the committed version as a bench of its own.

```
signoff sim signoff/rocpet.toml handoff --corner C --out build/benchfix/C/handoff    # C = tt, ss, ff
signoff sim signoff/rocpet.toml handoff --corner ss --at temp=0 --out build/benchfix/ss_cold/handoff
signoff sim signoff/rocpet.toml handoff --corner ff --at temp=105 --at vdd=0.665 --out build/benchfix/ff_hot_low/handoff
signoff sim signoff/rocpet.toml handoff --corner ss --at rscale=0.85 --at cscale=0.90 --out build/benchfix/ss_fast_rc/handoff
signoff sim signoff/rocpet.toml handoff --corner ff --at rscale=1.15 --at cscale=1.10 --out build/benchfix/ff_slow_rc/handoff
signoff sim signoff/rocpet.toml offset --corner C --out build/benchfix/C/offset    # C = tt, ss, ff
signoff sim signoff/rocpet.toml offset --corner ss --at temp=0 --out build/benchfix/ss_cold/offset
signoff sim signoff/rocpet.toml offset --corner ff --at temp=105 --at vdd=0.665 --out build/benchfix/ff_hot_low/offset
signoff sim signoff/rocpet.toml offset --corner ss --at rscale=0.85 --at cscale=0.90 --out build/benchfix/ss_fast_rc/offset
signoff sim signoff/rocpet.toml offset --corner ff --at rscale=1.15 --at cscale=1.10 --out build/benchfix/ff_slow_rc/offset
```

No more than two ngspice runs of ours shared the machine at a time, except the train bench, which runs three and ran alone. The train bench took 628 to 688 s of CPU a crossing. The runs were made in the shared checkout while commits 4dd9dd6 and 6b19fd0 landed. The train run of crossing 1 started on the train bench as it stood before 4dd9dd6, and the other three on the later bench that 4dd9dd6 committed. The hwlaunch runs used the sweep of ten coarse cycles that 6b19fd0 lengthened to twelve. The lane was not run at any crossing or with split supplies.
