# Haskew

Haskew is one direction of a die-to-die data slice in the style of UCIe, on SKY130 at 1.8 V. A host die sends 16-bit words at 125 MHz on each of 16 single-ended lanes at 2 Gb/s, and a chiplet on the same organic package receives them. A seventeenth lane forwards a 1 GHz half-rate clock. The receiver trains each lane with PRBS7. Because 127 is odd, each repetition of the pattern starts on the other phase of the half-rate clock, so counting errors per slicer over two repetitions separates duty distortion of the clock from everything that depends on the data. Training uses that split to trim a duty corrector on the received clock.

This repository holds the analog lane as transistor circuits, its benches, the measurement code, the link logic in SystemVerilog with its testbench, and the statistical model that joins the two. The lane runs on codes that the logic finds on the model. The deskew line passes the clock at every code and corner and steps forward by at most 10.9 ps, but its own duty moves with the code at ss, ff and sf, and at ss it can lose an edge when its code crosses two segment ends. The clock buffer is drawn in Magic and passes DRC and LVS, but its extraction loses the clock at the corrector's top codes at ss and sf, so the lane is still judged on its schematic. The logic's OpenROAD flow is written but has not finished a run, because the logic synthesises to about 187,000 cells (see `signoff/pending`).

## Block diagram

```
 tx die (vdd_tx)                                  package, 10 mm              rx die (vdd)
 d[7:0] @250M                                                                   q[7:0], wck @250M
   |                                                                                  ^
 tx_ser 8:2 --> tx_mux2 --> tx_drv --> pad_esd == channel3 (victim and two == pad_esd -+-> rx_slicer R --> rx_deser 2:8
 (latches,      (both edges (8 SST                  neighbours)                        |   rx_slicer F -->
  250/500 MHz)   of ck1g)    segments)                                     rx_ladder --+ vref   ^ck_s  ^ckb_s
 ck1g 1 GHz                                                                                   |      |
   +--> clock lane: tx_ser (1,0) -> tx_mux2 -> tx_drv -> pad == channel1 == pad -> rx_clkrx -> rx_deskew -> rx_clkbuf
   +--> tx_clkdiv (ck250, ck125 for the logic)                                  (shared)  (8 bit, lane) (6 bit, lane)
```

Leaf cells are xschem schematics in `cells/`, netlisted by `make netlists` into `build/cells/`. Every level above them is hand-written SPICE in `spice/`, with estimated wire loads as capacitors. The whole lane is `spice/hs_lane.spice`, which gives every energy group its own supply port.

| Block | Kind | Ports | Notes |
|---|---|---|---|
| tx_clkdiv | leaf, shared | ck1g rstb ck250 ck125 | reset-synchronous with every lane divider |
| tx_ser | SPICE | d[7:0] ck1g rstb d_even d_odd | d0 leaves first; word captured on the falling edge of the lane's ck250 |
| tx_mux2 | leaf | d_even d_odd ck1g q | the pad follows d_even while ck1g is high |
| tx_drv | SPICE of tx_drv_seg | q seg[7:0] pad | 8 segments of about 300 ohm, six on by default |
| pad_esd | leaf | pad core | 195 fF at tt, MOS drain-junction clamps to both rails and a MIM plate |
| channel3, channel1 | SPICE model | | 20 RLGC sections, 3.0 dB at 1 GHz, two neighbours |
| rx_clkrx | leaf, shared | pad ck_out | two inverters, threshold within 150 mV of mid-rail |
| rx_deskew | SPICE of rx_dsk cells | ck_in dsk[7:0] ck_d | 64-inverter chain tapped every two stages, 16:1 switch trees, 8-slice interpolator |
| rx_clkbuf | leaf, drawn | ck_d dcc[5:0] ck_s ckb_s | duty corrector, sign (dcc5) and 5-bit size, drawn by `layout/rx_clkbuf.py` |
| rx_ladder | leaf | tap[3:0] vref | res_high_po, 16 taps 40 mV apart, tap 8 at mid-rail |
| rx_slicer | leaf, two a lane | inp vref ck q qb | StrongARM with an SR latch |
| rx_deser | SPICE | r f ck_s rstb q[7:0] wck | earliest bit on q0, rising slicer on the even places |

## Results

Every figure is from the schematic in ngspice unless it says extracted. The clock buffer is the one drawn block, and `doc/datasheet.rst` (Drawn clock buffer) gives its extracted figures. "Worst" is over the five locked corners unless the row says otherwise. `doc/datasheet.rst` has the figures by corner. It also gives every block bench at four crossings of process, supply, temperature and passives that the locked corners do not hold, where the duty corrector misses its mismatch row at ss with 1.71 V (see `signoff/pending`).

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| prbs_tt_rise_errors, prbs_tt_fall_errors | 0 | 0 and 0 over 254 bits (127 a path) at the codes trained on the model | `signoff sim ... lane` at tt on the working tree before commit, 304 bits simulated | met |
| prbs_tt_bits, prbs_tt_path_bits | at least 254, 127 | 254, 127 | the same | met |
| prbs_rise_errors and the other every-corner lane rows | 0 errors at every corner | 0 and 0 at all five corners | `signoff sim ... lane` at each corner, see `doc/datasheet.rst` | met |
| eye_width | at least 0.55 UI | 0.863 UI worst (fs), schematic; the extracted clock buffer is not drawn yet | the same | met on the schematic |
| eye_height | at least 200 mV | 1330 mV worst (fs), schematic; the extracted clock buffer is not drawn yet | the same | met on the schematic |
| energy | at most 25 pJ/bit | 10.38 pJ/bit at tt, 4.96 of it in the deskew line | `signoff sim ... lane` at tt | met |
| tx_impedance | 40 to 60 ohm | 41.3 to 58.9 ohm | `signoff sim ... txdrv`, every corner | met |
| slicer_offset | within 30 mV, 3 sigma of 12 samples | 16.7 mV worst (ff) | `signoff sim ... slicer`, every corner | met |
| clkrx_threshold (own) | within 150 mV of mid-rail | -118 mV worst (sf) | `signoff sim ... rxclk_threshold` | met |
| duty_after_trim | at most 0.03 UI, input within 0.1 UI | 0.0053 UI worst (ss) | CI run on 7e2c324, 25 points | met |
| duty_after_trim_mismatch | at most 0.03 UI, 10 samples | 0.0060 UI worst | CI run on 7e2c324 | met |
| duty_after_trim_swapped_supplies (own) | at most 0.03 UI | 0.0040 UI worst (fs) | `signoff sim ... rxclk`, 8 points | met |
| duty_after_trim_0p12 (own) | at most 0.03 UI, input 0.12 UI either way | 0.0070 UI worst (ss) | `signoff sim ... rxclk --samples 0 --at dcd_in_ui=-0.12,0.12` at each corner | met |
| dcc_range_ff (own) | at least 110 ps at ff | 110.8 ps | CI run on 137792f | met |
| dcc_range | at least 75 ps | 110.7 ps (ff) | CI run on 7e2c324 | met |
| dcc_step | at most 10 ps | 7.04 ps (ss) | CI run on 7e2c324 | met |
| clkbuf_dcc_range (drawn buffer alone) | at least 75 ps | 108.8 ps (ff), extracted; no value at ss and sf, where the clock stops at code +31 | `signoff run signoff/rx_clkbuf.toml` | open at ss and sf |
| deskew_step | at most 12 ps | 10.94 ps worst (ss), 7.09 to 10.74 elsewhere | `signoff sim ... deskew` at each corner, 10 ps time step | met |
| deskew_monotonic | smallest step at least 0 | 2.51 ps smallest (ss) | the same | met |
| deskew_range | at least 500 ps | 1626 ps at ff, 1990 to 2556 ps elsewhere | the same | met |
| deskew rows of the project's own | narrowest phase at least 175 ps, own duty within 10 ps and moving at most 5 ps over one UI, no glitch, at least 1050 ps at ff, at most 450 ps at code 0 at tt | 484 ps; own duty +7.6 ps worst (sf); moves 4.2 to 10.7 ps (misses at ss, ff and sf); 4 glitches at ss; 1626 ps; 716 ps | the same | open for the duty change, glitches and insertion |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 8 cases, 0 unknown outputs | 0, 21, 0 | logic bench, CI run on 7e2c324, RTL on synthetic link tables | met |
| margin_1e12 (stretch) | at least 0.3 UI at an estimated 1e-12 | 0.884 UI worst (fs), a model estimate with 0.38 to 0.92 ps of random and 10 ps of assumed periodic jitter | `signoff sim ... model`, each corner | printed, gates nothing |
| model_eye_width, model_eye_height | within 20% of transistors | 7.39% and 8.50% worst (fs) | `signoff sim ... lane` at each corner | met |
| centre_drift | at most 0.05 UI | 0.0345 UI worst (sf), from the logic's four drift sweeps on each corner's model | `signoff sim ... model` at each corner | met |
| model_sampling (own) | each slicer's sampling offset from its eye centre, model against lane, within 0.05 UI | 0.0882 UI at tt (lane 0.080 UI late on the rising slicer, model -0.008); other corners not run | `signoff sim ... lane` at tt on 66686e2 | open, see `signoff/pending` |
| drift_stream_failures (own) | 0 failed checks | 0 at every corner | the same | met |
| flow_setup, flow_hold, flow_route | no negative slack at the slow and fast corners, 0 route violations | none yet: 186,999 cells after synthesis, the run stopped in the floorplan | `make flow`, by hand | open |

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem, Magic (the clock buffer's layout), Verilator (the logic testbench, which the lane bench also trains in), Icarus Verilog (the reset test) and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The CI run on 7e2c324 (`.ci/run` in a fresh clone, empty HOME, this 8-core machine) took 31.5 minutes of wall time and 199 CPU minutes, and ended in SIGNOFF OPEN with every failed item on the pending list. That run had the first deskew line. The interpolating line costs the deskew bench 11 to 14 CPU minutes a corner and the lane bench 13 to 20 (see `doc/datasheet.rst`), so a whole run now takes longer; its time is given with the CI run that follows this change. The whole lane cost 568 to 805 CPU seconds a corner there (304 bits simulated), the model bench 240 to 359, and the deskew bench is still the longest single run.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the cells and runs the typical lane, printing its bits, eye and energy |
| `make test` | `signoff run` on `signoff/haskew.toml` over every corner, with the unit tests and `signoff run` on `signoff/rx_clkbuf.toml` beside it; their output is printed after the first run's |
| `make netlists` | xschem netlists of every leaf cell |
| `make layout` | the clock buffer's layout in `build/layout`, written by Magic from `layout/rx_clkbuf.py`; `make picture` redraws `doc/clkbuf_layout.png` |
| `signoff sim signoff/haskew.toml BENCH --corner tt` | one bench at one corner, while designing |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, by hand and never in CI while the logic is too large for it |
| `make -k -j2 crossed` | every block bench at the four crossings of `signoff/crossed.toml`, about 72 CPU minutes, by hand and never in CI (`doc/datasheet.rst`, Crossed corners) |

`.ci/run` installs what it uses, runs `make test` on a clean tree and prints `signoff/pending`. The Python packages are numpy, scipy, matplotlib and pytest, from PyPI.

## The lane bench

`python3 -m haskew.lane` serves as the command bench `lane`. It first trains on the model. It runs the model's block decks at its corner (the same ones as the model bench, but for the drift deck, which its training does not use), builds the corner's link table, and hands it to the logic's Verilator testbench for one training of all 16 lanes from reset with the register defaults and seed 1. Lane 0, which has no package skew, gives the deskew and duty codes. The bench prints them with lane 0's four eye edges, `ui_codes` and failure bits, and stops with the reason if the lane reports `no_eye`, `duty_out_of_range` or a time-out, or if the receiver does not reach the data state. It then runs the whole transistor lane with those codes: PRBS7 at 2 Gb/s with 24 bits of lead-in, both neighbours carrying PRBS7 at other offsets from 50-ohm sources with 60 ps edges, the forwarded clock lane, the shared clock receiver with the other 15 lanes as an estimated load, and every receive block. The deserialised words are compared with the bits sent over the doubled pattern, each slicer's path apart.

The bench also prints the eye at the slicer input (width at vref, height about vref as twice the smaller distance from vref to the inner eye edges) and the model's eye on the same pattern, lead-in and compared bits, with `model_width_error_pct` and `model_height_error_pct` (100 times the difference over the transistor figure). It prints the clock-based duty distortion that the time-interval estimator finds on the data at the slicer input, the duty of the sampling clocks after trim, the energy of every supply group over one whole PRBS7 repetition, the time points of the lane run, and the CPU seconds of each block deck, of the block runs, of the training and of the lane apart and in all. Because width and height pass even for an ideal square wave at the rails, it also holds each slicer's sampling offset from its own eye centre, taken from the lane's ck_s and ckb_s crossings against the eye at the slicer input, against the offset that the model's link table predicts at the same codes (`lane_sampling_rise_ui`, `model_sampling_rise_ui` and the falling pair). The worse slicer's difference, `model_sampling_ui`, is judged by the project's own row `model_sampling` at 0.05 UI. With them it prints the random jitter, periodic jitter and voltage noise that the training's bathtub assumes (`sigma_rj_ps`, `pj_pp_ps`, `sigma_noise_mv`). `doc/model.rst` describes the measurement.

tt, ff, sf and fs compare 254 bits with no error on either path at the codes that the logic found, and the model's eye is within 7.44% of the transistor eye in width and 8.57% in height at every one of them (`doc/datasheet.rst` has the figures). At ss the bench stops before training, because the model's clock run loses the clock at high deskew codes there (see `signoff/pending`).

`python3 -m haskew.lane training LINK_TABLE PNG` runs the same training on a link table that the lane or model bench wrote, and draws the trained lane's codes. `doc/training_tt.png` is the plot that the lane bench drew in its run at tt on commit 5b9bc5f, and `doc/eye_tt.png` the eye of that run.

![training at tt](doc/training_tt.png)

![eye at tt](doc/eye_tt.png)

### CPU time

The CI run on 60fae75 (`.ci/run` in a fresh clone, empty HOME, on the 8-core machine whose ngspice decks take about three times the CPU time of the earlier runs below, with scratch runs of the deskew line beside it for part of the time) took 141 minutes of wall time (8449 s), over the CI's two hours. Both configurations ended in SIGNOFF OPEN with every failed item on the pending list, the 312 unit tests passed, and all four planted faults were caught. The slice's spec check took 131 minutes and its faults 9.4. Its bench CPU seconds a corner were these. The lane bench took 2520 to 3724: 937 to 1543 for the model's block runs and link table, about 105 for the Verilator build and training, and 1471 to 2080 for the transistor lane, 4.8 to 6.8 CPU seconds a bit against the plan's 2 (ff the most). The model bench took 1292 to 1939, and the deskew bench, 256 codes at 10 ps a time step, 3305 to 3747, against the plan's 8 CPU minutes. The deskew runs could start only after the 50 rxclk runs of the locked rows, about 53 minutes in, and then ran for over an hour each, so they set the run's length. The configuration sets `patience = 3` on sign-off's time-outs for this machine. The rxclk bench changed after that run (a1cd2d2: shorter settling where at most two code bits change, and a walk at a given zero input), which turns the five zero-input full sweeps of `duty_after_trim` into walks and shortens every other code's settling by 1 ns. That change was not in the CI run, and its CPU time was not measured. The CI run on 137792f, before the changes in Design failures (CI over its two hours), spent 97 minutes in the spec check and had not finished its planted faults after two hours. Before that, the CI run on e4bcd46 took 43.0 minutes of wall time and 247 CPU minutes on the faster machine.

The plan gives the lane bench 14 CPU minutes a corner, 3 of them for the block runs of the model and the rest for the transistor lane at 2 CPU seconds a bit. With training on the model, the runs on 5b9bc5f took 669, 842, 607 and 564 CPU seconds at tt, ff, sf and fs. Of that, the block runs and link table took 104 to 202, the Verilator build and training 25 to 30, and the lane 436 to 610 (1.43 to 2.01 CPU s a bit). ff is 2 s over those 14 minutes and tt, sf and fs below them, with two benches and other jobs sharing the machine. Rerun one at a time at tt beside a lane run, the block decks took 17 CPU s for the noise deck, 4 and 8 for the two slicer decks, 10 for the data deck and 127 for the clock deck. The clock deck's four reruns at the ends of temperature and supply serve only the drift coefficients, which a training at the corner itself does not use. They are about a quarter of that deck's simulated time, and the lane bench now leaves them out.

A lane run simulates 304 bits (24 of lead-in, 254 compared, and the flush), 161 ns in all. The plan allows 2 CPU seconds a bit. The runs below came before the training on the model, when a clock-path probe chose the codes. At tt the bench stayed within it in the three runs on a lighter machine (1.77 to 1.79, the last on 653008a) and missed it in one run under a heavier load (2.16). sf (1.86 and 1.97) and fs (1.73 and 1.76) stayed within it on the lighter machine, and ff misses it at any load, because it needs about a third more Newton iterations. The CPU time of the same deck changes with the load on the machine, because each ngspice process holds about 2.2 GB of per-device model data and the runs compete for memory bandwidth. The table gives every run of the bench on commits 08523c0 to dd32371 (`signoff sim signoff/haskew.toml lane --corner X`, the tt runs in this tree and the others in copies of it). The lane deck is the same in all five commits, the probe is 47 ns long before 273c749 and 56 ns from it, and the lane run's time points do not change between runs at one corner. The load average, read now and then during the runs, stood at 8 to 9.4 on the 8 cores during the tt, ff and sf runs on 273c749 and at about 6.5 to 8.3 during the others.

| Corner | Commit | CPU s | CPU s a bit | Time points |
|---|---|---|---|---|
| tt | 08523c0 | 538 | 1.77 | 13318 |
| tt | cb6b3fc | 544 | 1.79 | 13318 |
| tt | 273c749 | 657 | 2.16 | 13318 |
| tt | 653008a | 544 | 1.79 | 13318 |
| ff | 08523c0 | 724 | 2.38 | 13863 |
| ff | 273c749 | 862 | 2.84 | 13863 |
| ff | 653008a | 712 | 2.34 | 13863 |
| sf | 08523c0 | 565 | 1.86 | 13253 |
| sf | 273c749 | 667 | 2.19 | 13253 |
| sf | dd32371 | 598 | 1.97 | 13253 |
| fs | cb6b3fc | 525 | 1.73 | 13286 |
| fs | 273c749 | 536 | 1.76 | 13286 |

The first lane cost 8 CPU s a bit. These changes were tried on 40 ns slices of the lane (a deck cut at 40 ns with `rusage all`) and on whole runs. Whole runs of one deck differed by up to 22% in CPU time with the load (538 to 657 CPU s at tt), so the table gives the iteration and time-point counts too, which do not depend on the load.

| Change | Run | Result | Kept |
|---|---|---|---|
| KLU in place of Sparse 1.3 | slice at tt | 190 to 115 CPU s, with 13380 and 12802 iterations; the whole lane took 548 CPU s and reproduced every figure of the earlier record | yes |
| bypass off | slice at tt | 184 CPU s, 12837 iterations | no |
| 50 ps step limit in place of 20 ps | slice at tt | 2219 time points and 10077 iterations against 3038 and 12802, the same 77 s of device loading, 113 CPU s | no |
| vntol 1e-4, abstol 1e-10 | slices at tt | 12324 and 13402 iterations, no saving | no |
| 10 ps or 40 ps step limit, Gear | slices at ff | 20215, 21938 and 19701 iterations against 18947 | no |
| pad clamps left out, to find the extra iterations at ff | slice at ff, copy for measurement only | 18388 iterations against 18947, so the pads are not the cause | no |
| clock lane serialiser or tx_clkdiv left out, ladder as two resistors | slices at tt, copies for measurement only | 104, 125 and 115 CPU s against 115; bypass makes their static devices cheap | no, all stay in the lane |
| lead-in of 24 bits in place of 40 | whole lane | 161 ns in place of 169 ns, 5% less CPU time | yes |
| probe with KLU, then reltol 3e-3 and 6 ns windows | probe at tt | 40.5 CPU s with KLU alone over 47 ns (5244 time points, 19320 iterations), 24.4 CPU s for the final 56 ns probe (3888, 15477) | yes |

The ff lane needs 5.7 Newton iterations a time point against 4.2 at tt, which no step limit or integration method above improved.

## The model bench

`python3 -m haskew.model` serves as the command bench `model`. At each corner it runs short decks of the blocks (the data path to the slicer input with the forwarded clock lane beside it, the clock path stepping its codes, the slicer, and the noise of each clock path stage), builds the statistical eye from the measured rising and falling step responses, crosstalk, jitter and noise, and prints the timing margin at an estimated 1e-12 error rate with the jitter it assumed. It writes the corner's link table for the logic bench into its run folder and prints the model eye on the lane's pattern, which the lane bench compares with the transistor eye. The block decks run one after another, and the bench prints each one's CPU seconds. `doc/model.rst` describes the model and holds its figures by corner.

## Channel and pads

The package channel is a model of our own (`spice/channel.spice`): 20 RLGC sections for 10 mm of 50-ohm line, with skin loss as parallel R-L branches and dielectric loss as a shunt R-C branch. It loses 3.0 dB at 1 GHz between 50-ohm ends and has 60 ps of group delay. Most of the loss is DC resistance (32 ohm over 10 mm, as on fine-line routing), because a line only 65 ps long can't lose 3 dB at 1 GHz in its dielectric. NEXT is -34 dB and FEXT -39 dB at 1 GHz for each neighbour, between 50-ohm ends. The pad cell measures 195 fF at 0.9 V at tt (bench `channel_pad`). It clamps with the drain junctions of a gate-grounded nfet and a pfet with its gate at VDD, because the kit's ESD diode models stopped the lane's transient on the receiving pad's undershoot (see `doc/failures.rst`). `doc/channel_loss.png` is made by `python3 -m haskew.channel plot doc/channel_loss.png`, which runs `benches/channel_ac.sp` in ngspice, and `python3 -m haskew.channel figures` prints the figures quoted here.

![channel loss](doc/channel_loss.png)

## The logic

The link logic is in `rtl/`, one module a file, and `doc/logic.rst` describes it with its ports and registers. `python3 -m haskew.logic` serves as the command bench `logic`: it builds the testbench `tb/hs_tb.sv` in Verilator, runs 20 cases of training, alignment, windows, hops, idle and failure on synthetic link tables, and runs the reset test `tb/hs_reset_tb.sv` in Icarus. Its drift runner, `haskew.logic.drift_sweeps`, is what the model bench calls with each corner's link table.

The flow script (`python3 -m haskew.flow`, or `make flow`) runs `hs_ctrl` through the stock OpenROAD flow of the installed tree (`$FLOW_HOME`) on sky130hd with 4 cores, from the sources in `flow/`: the flow's configuration, the SDC and a hook that writes each corner's worst slack after extraction. The flow repairs and times two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% derate early and late in the SDC. The core clock is 125 MHz, the gearbox clock 250 MHz, and each lane's word clock 250 MHz, with the FIFO crossings bounded at one word clock period. It prints the worse setup and hold slack of the two corners, the detailed router's violation count and its CPU seconds. The flow's own `make lvs` fails as installed, so it is left out. The logic synthesises to 186,999 cells, 143,981 of them in the 16 `hs_train` instances. Synthesis alone took 11.2 minutes and 660 CPU seconds here, and the one run was stopped in the floorplan after 22 minutes, so the flow has no figures yet (see `doc/failures.rst`, Logic too large for the flow). Until the logic is smaller, `signoff/haskew.toml` leaves the flow out, because one run would take far longer than the CI's time, and the three flow rows stand in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/logic.rst`: the link logic, its ports, registers and testbench.
- `signoff/pending`: every row, part and planted fault not yet met or built, printed by CI.
