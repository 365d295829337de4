# Haskew

Haskew is one direction of a die-to-die data slice in the style of UCIe, on SKY130 at 1.8 V. A host die sends 16-bit words at 125 MHz on each of 16 single-ended lanes at 2 Gb/s, and a chiplet on the same organic package receives them. A seventeenth lane forwards a 1 GHz half-rate clock. The receiver trains each lane with PRBS7. Because 127 is odd, each repetition of the pattern starts on the other phase of the half-rate clock, so counting errors per slicer over two repetitions separates duty distortion of the clock from everything that depends on the data. Training uses that split to trim a duty corrector on the received clock.

This repository holds the analog lane as transistor circuits, its benches, the measurement code, the link logic in SystemVerilog with its testbench, and the statistical model that joins the two. The lane runs on codes that the logic finds on the model. The clock buffer with its duty corrector is drawn in Magic, passes DRC and LVS, and every bench simulates its extraction. The deskew line is the specification's line of switched-load inverters: a chain of 64 inverters whose code only switches MOS gate loads on its nodes, decoded once for the line into 15 coarse and 15 fine thermometer lines. It steps forward at every code and corner and gains or loses no edge at any tested code change, but its insertion is 3.5 ns at tt and its own duty moves by more than 5 ps over one UI of codes at ff and sf. The logic's OpenROAD flow is written but has not finished a run, because the logic synthesises to about 187,000 cells. Everything still open is listed in `signoff/pending`.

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
| rx_deskew | SPICE of rx_dsk cells | ck_in dsk[7:0] ck_d | 32 inverter pairs of two skews, 15 coarse groups of 16 MOS gate units and 15 fine units, two thermometer decoders, one driver a line |
| rx_clkbuf | leaf, drawn | ck_d dcc[5:0] ck_s ckb_s | duty corrector, sign (dcc5) and 5-bit size, drawn by `layout/rx_clkbuf.py` |
| rx_ladder | leaf | tap[3:0] vref | res_high_po, 16 taps 40 mV apart, tap 8 at mid-rail |
| rx_slicer | leaf, two a lane | inp vref ck q qb | StrongARM with an SR latch |
| rx_deser | SPICE | r f ck_s ckb_s rstb q[7:0] wck | rising slicer retimed on ckb_s, one divider of ck_s for both 1:2 stages; earliest bit on q0, rising slicer on the even places |

## Results

Every figure is from ngspice on the schematic, with the drawn clock buffer simulated from its extraction (capacitance only) in every bench that holds it. "Worst" is over the five locked corners unless the row says otherwise. Unless a row says so, the figures come from the CI run on b42621d (`.ci/run` in a fresh clone with an empty HOME, on this 8-core machine), whose slice sign-off ended in SIGNOFF OPEN with 44 of 49 spec items met and every failing one on the pending list, all three planted faults caught, 469 unit tests passing, and the drawn buffer's own sign-off in SIGNOFF PASS. `doc/datasheet.rst` has the figures by corner. It also gives every block bench, the receive path's capture deck and the whole lane at four crossings of process, supply, temperature and passives that the locked corners do not hold.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| prbs_tt_rise_errors, prbs_tt_fall_errors | 0 | 0 and 0 over 254 bits (127 a path) at the codes trained on the model (deskew 110, duty 33) | CI on 5ee740a, lane at tt, 303 bit times in one run | met |
| prbs_tt_bits, prbs_tt_path_bits | at least 254, 127 | 254, 127 | the same | met |
| prbs_rise_errors and the other every-corner lane rows | 0 errors at every corner | 0 and 0 at all five corners, 254 bits each; also at the four crossings | CI on 5ee740a; `make crossed` on 70db276 | met |
| rx_capture_margin (own) | every capture at least 150 ps clear of its input's change, 5 ps step | 202.1 ps worst (ff, the divider's own feedback), 241.7 to 292.4 elsewhere; 201.8 to 278.1 at the crossings; 256 bits with no error in every run | CI on 5ee740a; `make crossed` on 70db276 | met |
| eye_width | at least 0.55 UI | 0.8904 UI worst (fs), 0.9476 at tt | CI on 5ee740a, extracted buffer | met |
| eye_height | at least 200 mV | 1240.3 mV worst (fs), 1532.4 at tt | CI on 5ee740a, extracted buffer | met |
| energy | at most 25 pJ/bit | 6.624 pJ/bit at tt | CI on 5ee740a, lane at tt over one whole PRBS7 repetition | met |
| tx_impedance | 40 to 60 ohm | 41.3 to 58.9 ohm | CI on b42621d | met |
| slicer_offset | within 30 mV, 3 sigma of 12 samples | -14.7 mV | CI on b42621d, samples at tt | met |
| clkrx_threshold (own) | within 150 mV of mid-rail | -118 mV worst (sf) | CI on b42621d | met |
| duty_after_trim | at most 0.03 UI, input within 0.1 UI at the receive clock pad | 0.0293 UI worst (sf, +0.1 UI, the walk at code -31 out of range), 0.0077 worst elsewhere (ss, +0.1 UI), 25 points, the real clock path from ck1g to the slicers; 0.0296 UI at sf, +0.1 UI, in one transient of the whole path at 2.5 ps (`make rxclk-steps`) | `signoff sim signoff/haskew.toml rxclk -j 5` on e33c7fa, extracted buffer, real clock path as three decks, pad trimmed to the input error at 2.5 ps, the line and corrector at 5 ps, default tolerance | met, with 0.0007 UI to spare at sf (0.0004 by the reference), where the corrector is at code -31 and reports `duty_out_of_range` |
| duty_after_trim_mismatch | at most 0.03 UI, 10 samples | 0.0050 UI worst | the same, samples at tt | met |
| duty_after_trim_swapped_supplies_sf, _fs (own) | at most 0.03 UI | 0.0035 and 0.0049 UI | the same, the exchanged split only | met |
| duty_after_trim_0p12 (own) | at most 0.03 UI, input 0.12 UI either way | 0.0639 UI at sf and +0.12 UI (code -31, out of range); 0.0052 UI worst elsewhere | the same | open, see `signoff/pending` |
| duty_after_trim_sf_0p1 (own) | at most 0.03 UI at sf and +0.1 UI | 0.0293 UI | the same, the sf +0.1 UI run that duty_after_trim shares | met, with 0.0007 UI to spare |
| duty_after_trim_ss_cold_split (own) | at most 0.03 UI at ss, -20 C, transmitter at 1.89 V | 0.0843 UI at +0.1 UI (code -31, out of range), 0.0069 at -0.1 UI | the same | open, see `signoff/pending` |
| dcc_range, dcc_range_ff (own) | at least 75 ps, at least 110 ps at ff | 112.38 ps worst (ff) | the same | met |
| dcc_step | at most 10 ps | 9.70 ps worst (ss, code +30 to +31), 7.77 at sf, 3.94 to 4.94 elsewhere | the same | met |
| clkbuf_dcc_range (drawn buffer alone) | at least 75 ps | 112.4 ps worst (ff), extracted | `signoff run signoff/rx_clkbuf.toml` in CI on fb66bd7, SIGNOFF PASS | met |
| deskew_step | at most 12 ps | 8.88 ps worst (sf) | CI on b42621d, switched-load line, 10 ps time step | met |
| deskew_monotonic | smallest step at least 0 | 2.82 ps smallest (sf) | the same | met |
| deskew_range | at least 500 ps | 1100.7 ps at ff, up to 1753.9 ps at ss | the same | met |
| deskew rows of the project's own | narrowest phase at least 175 ps, own duty within 10 ps and moving at most 5 ps over one UI, no glitch, at least 1050 ps at ff, at most 450 ps at code 0 at tt, coarse groups within -3% and +7% of 16 fine units, the line at most 1.1 pJ/bit at tt | 399 ps (fs); own duty 7.00 ps worst (fs); moves 2.64 to 6.54 ps (misses at sf only); 0 glitches; 1100.7 ps; 3490 ps; -2.12% to +5.49%; 1.077 pJ/bit | the same | open for the duty change at sf and the insertion, see `signoff/pending` |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 8 cases, 0 unknown outputs | 0, 26, 0 | CI on 5ee740a, RTL on synthetic link tables | met |
| margin_1e12 (stretch) | at least 0.3 UI at an estimated 1e-12 | 0.824 UI worst (fs), a model estimate with the random jitter of the clock path's .noise run (as the lane bench prints it for its training's bathtub), 10 ps of assumed periodic jitter peak to peak and 2 mV of assumed voltage noise | CI on b42621d, model bench at each corner | printed, gates nothing |
| model_eye_width, model_eye_height | within 20% of transistors | 0.91% (sf) and 0.76% (ff) worst | CI on 5ee740a | met |
| model_sampling (own) | each slicer's sampling offset from its eye centre, model against lane, within 0.05 UI | 0.0100 UI worst (fs), 0.0035 to 0.0095 elsewhere | CI on 5ee740a, the lane's clock path at a 2 ps step | met |
| centre_drift, centre_drift_sf (own) | at most 0.05 UI | 0.0481 UI worst (sf), 0.0444 at ss, 0.0288 to 0.0435 elsewhere, from the logic's four drift sweeps on each corner's model. The sampling point holds within 0.05 UI of the eye centre while the receiving die's supply drifts by up to 5 mV/ms and the temperature by up to 1 C/ms at the default `recentre_period`. Faster supply drift can move the eye out of a window's reach, and the lane then reports `no_eye` until it is trained again | CI on 5ee740a | met, with 0.0019 UI to spare at sf |
| drift_stream_failures (own) | 0 failed checks | 0 at every corner | CI on 5ee740a | met |
| flow_setup, flow_hold, flow_route | no negative slack at the slow and fast corners, 0 route violations | none yet: 186,999 cells after synthesis, the run stopped in the floorplan | `make flow`, by hand | open |

The planted faults were all caught in that run: the deskew unit on the wrong line moved `deskew_boundary_steps_tt` (-14.55 ps against 4.92 on the product), the mixed seed moved `logic_bench` (25 failures in the CI run on 5ee740a), and the weak ckb_s driver of the clock buffer moved `centre_drift_sf` (the model bench on the patched copy at sf read a centre error of 0.5 UI and 17 failed checks, against 0.0475 UI on the product).

`centre_drift` at ss rose from 0.0414 UI in the CI run on bd81a69 to 0.0492 here. The retimed deserialiser loads each sampling clock with one flop input (1.4 fF of charge on a rising edge at tt) where ck_s carried 4.1 fF before, and at ss that moved the model's clock path by -4.6 ps of delay and +6.9 ps of duty, the only change to the model bench's decks (its readers' change in 49fd9cf moves the line's figures by at most 0.19 ps). The row is met, but with little to spare.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem, Magic (the clock buffer's layout), Verilator (the logic testbench, which the lane bench also trains in), Icarus Verilog (the reset test) and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A whole CI run took 18.7 minutes of wall time and 129.7 CPU minutes on this 8-core machine on b42621d (CPU time, below), which by the plan's reference deck, run here alone just before it, stands for about 19.9 minutes and 138 CPU minutes on the faster kind of machine. The CI run on c0fcf87, with the same decks, took 27.7 minutes and 198.9 CPU minutes on a day when this machine ran slower, about 22.7 minutes and 163 CPU minutes on the faster kind by the same deck. The CI run on fb66bd7, whose rxclk bench runs the real clock path, took 37.8 minutes and 275.9 CPU minutes here, over the plan's budget (CPU time, below). The CI run on c7f060b, with the rxclk deck at its finer step, took 103.5 minutes and 759.3 CPU minutes.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the cells and runs the typical lane, printing its bits, eye and energy |
| `make test` | `signoff run` on `signoff/haskew.toml` over every corner, with the unit tests and `signoff run` on `signoff/rx_clkbuf.toml` beside it; their output is printed after the first run's |
| `make netlists` | xschem netlists of every leaf cell |
| `make tb` | the logic's Verilator testbench in `build/tb`, from `rtl/` and `tb/hs_tb.sv`, which the lane, model and logic benches run |
| `make layout` | the clock buffer's layout in `build/layout`, written by Magic from `layout/rx_clkbuf.py`; `make picture` redraws `doc/clkbuf_layout.png` |
| `signoff sim signoff/haskew.toml BENCH --corner tt` | one bench at one corner, while designing |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, by hand and never in CI while the logic is too large for it |
| `make module-cells MODULE=hs_train` | one logic module alone through Yosys onto sky130hd at tt, printing its cell count, by hand |
| `make steps STEP_CORNER=tt` | the lane deck's and the clock path deck's time steps against a fine reference at one corner (`signoff/steps.toml`), by hand and never in CI (`doc/datasheet.rst`, Lane time step) |
| `make rxclk-steps` | the rxclk bench as committed against one transient of the whole clock path at a 2.5 ps step with ngspice's default tolerance, from the ck1g that the pad deck trims at that step, at ss (every code) and sf (+0.1 UI), about 70 CPU minutes, by hand and never in CI (`doc/datasheet.rst`, Duty corrector) |
| `make -k -j2 crossed` | every block bench, the receive path's capture deck and the whole lane at the four crossings of `signoff/crossed.toml`, about 140 CPU minutes, by hand and never in CI (`doc/datasheet.rst`, Crossed corners); `CROSSED_BENCHES="rx_capture lane"` runs those two alone |

`.ci/run` installs what it uses, runs `make test` on a clean tree and prints `signoff/pending`. The Python packages are numpy, scipy, matplotlib and pytest, from PyPI.

## The lane bench

`python3 -m haskew.lane` serves as the command bench `lane`. It first trains on the model. It runs the model's block decks at its corner (the same decks as the model bench, run again in its own folder, but for the drift deck, which its training does not use), builds the corner's link table, and hands it to the logic's Verilator testbench for one training of all 16 lanes from reset with the register defaults and seed 1. Lane 0, which has no package skew, gives the deskew and duty codes. The bench prints them with lane 0's four eye edges, `ui_codes` and failure bits, and stops with the reason if the lane reports `no_eye`, `duty_out_of_range` or a time-out, if any of the other 15 lanes ends training with one of those flags, or if the receiver does not reach the data state. It then runs the whole transistor lane with those codes: PRBS7 at 2 Gb/s with 8 bits of lead-in, both neighbours carrying PRBS7 at other offsets from 50-ohm sources with 60 ps edges, the forwarded clock lane, the shared clock receiver with the other 15 lanes as an estimated load, and every receive block. The deserialised words are compared with the bits sent over the doubled pattern, each slicer's path apart. The neighbours leave their sources when the victim's first bit leaves its pad, at the launch delay that the model's data run measured at the corner. The forwarded clock lane is its mux with the inputs tied to the rails, because the serialiser's inputs are tied to 1 and 0, and the serialiser's clock inputs stay on ck1g as a capacitor.

The lane runs as one transient of 303 bit times: both dies leave reset at 2 ns, the first bit leaves its pad at 10.45 ns, then come 8 bits of lead-in, the 254 compared bits, and 10 ns for the last of them to leave the deserialiser. The first compared bit reaches the slicers at about 14.6 ns, after the sampling clocks hold their phase (from 10 ns at ss in the lane's clock path deck). The forwarded clock, the eight data words and the two neighbours are behavioural sources with the same corners through the same source resistors, because an independent source sets two breakpoints at every edge and ngspice cuts its step to a tenth after each, which cost the lane a third more time points (Design failures, Time points after the sources' breakpoints). The energy is read over the last whole PRBS7 repetition. Both transmit muxes' outputs are held at 0 V while the transient's operating point is found, because at ff gmin stepping leaves them part way between the rails (Design failures, Clock deck's operating point at ff). Until the CI run on f49973b the lane ran 323 bit times, with the reset at 4 ns and 24 bits of lead-in.

The bench also prints the eye at the slicer input (width at vref, height about vref as twice the smaller distance from vref to the inner eye edges) and the model's eye on the same pattern, lead-in and compared bits, with `model_width_error_pct` and `model_height_error_pct` (100 times the difference over the transistor figure). It prints the clock-based duty distortion that the time-interval estimator finds on the data at the slicer input, the duty of the sampling clocks after trim, the energy of every supply group over one whole PRBS7 repetition, the time points of the lane run, and the CPU seconds of each block deck, of the block runs, of the training and of the lane apart and in all. Because width and height pass even for an ideal square wave at the rails, it also holds each slicer's sampling offset from its own eye centre against the offset that the model's link table predicts at the same codes (`lane_sampling_rise_ui`, `model_sampling_rise_ui` and the falling pair). The lane's 20 ps time step puts ck_s and ckb_s about 27 ps late against a 2 ps step, while the clock pad and the slicer input move together, so the lane's offset is taken in two parts. The sampling clocks less the clock pad come from the lane's own clock path, cut from its netlist and run for 12 ns at a 2 ps step with the default reltol, reading its last 2 ns (within 0.4 ps of a 1 ps step at tt, ss and fs), and the pad less each slicer's eye centre from the lane itself. The datasheet (Lane time step) gives the study, which `make steps` runs again. The worse slicer's difference, `model_sampling_ui`, is judged by the project's own row `model_sampling` at 0.05 UI. With them it prints the random jitter, periodic jitter and voltage noise that the training's bathtub assumes (`sigma_rj_ps`, `pj_pp_ps`, `sigma_noise_mv`). `doc/model.rst` describes the measurement.

Every corner, ss included, compares 254 bits with no error on either path at the codes that the logic found on its own corner's model (CI on b42621d), and so does every crossing of `signoff/crossed.toml` (`make crossed` on 70db276, Crossed corners in the datasheet). At ss the lane trained to deskew code 108 and duty code 36, and its eye at the slicer input was 0.9276 UI wide and 1308 mV high. At every corner the model's eye is within 0.82% of the transistor eye in width and 0.68% in height, the sampling clock's duty after trim in the lane is within 0.0108 UI (sf, read at the lane's 20 ps step and judged by no row; the rxclk rows hold the trimmed duty), and each slicer's sampling offset from its own eye centre agrees between the lane and the model within 0.0114 UI (fs). The lane runs cost 0.82 (fs) to 1.22 (ff) CPU s a bit, against the plan's 2. The lane's PRBS rows stand on the receive path's capture margins, which the own row `rx_capture_margin` holds to at least 150 ps on a 5 ps step, because the lane's 20 ps step can hide a race there (Design failures, Deserialiser race at ss and -20 C).

`python3 -m haskew.lane training LINK_TABLE PNG` runs the same training on a link table that the lane or model bench wrote, and draws the trained lane's codes. `doc/training_tt.png` is the plot that the lane bench drew at tt in the CI run on a50fd9c, and `doc/eye_tt.png` the eye of that run.

![training at tt](doc/training_tt.png)

![eye at tt](doc/eye_tt.png)

## CPU time

The CI run on b42621d (`.ci/run` under `/usr/bin/time -v` in a fresh clone, empty HOME, `../shared` beside it, on this 8-core machine with nothing else running) took 18.7 minutes of wall time (1124 s) and 129.7 CPU minutes (7677 s user and 106 s system): the slice's spec check 16.4 minutes (984 s), its three planted faults 2.0 minutes (117 s), and the drawn buffer's sign-off and the 469 unit tests beside them. The plan measures against the tt deskew bench of e2defa4, which takes about 800 CPU s on the faster kind of machine and 3,900 on the slower. Run alone here just before that CI (`signoff sim signoff/haskew.toml deskew --corner tt` on a worktree of e2defa4), it took 752.8 CPU s, so the run stands for about 138 CPU minutes and 19.9 minutes of wall time on the faster kind.

The plan's budget before the flow joins CI is 100 CPU minutes and 18 minutes of wall time on the faster kind, so that the flow's 45 CPU minutes fit in 145 and about 105 minutes on the slower kind. It is not met. The table gives each bench's CPU seconds as the benches printed them in that run, in all and scaled to the faster kind by the reference deck, against the plan's line.

| Bench | Runs | CPU s a run | CPU minutes in all, here and on the faster kind | Plan's line, CPU minutes |
|---|---|---|---|---|
| lane: block decks, training, the lane's clock path at 2 ps, the lane in one run of 303 bit times | 5 | 470 to 601 (block decks 179 to 195, clock path 36 to 46, lane 249 to 369) | 43.8, 46.6 | 45 |
| model: its own block decks, the model and the logic's drift sweeps | 5 | 273 to 333 | 24.5, 26.0 | 17 |
| deskew: 256 codes in four parts, two at once while a core is free | 5 | 222 to 239 | 19.3, 20.5 | 16 |
| rxclk (the stand-in path until 1d488d3; 66 runs and 7599 CPU s in all on fb66bd7) | 64 | 1103 in all | 18.4, 19.5 | 12 |
| rx_capture, the receive path's capture deck at 5 ps | 5 | 141 to 158 | 12.3, 13.1 | |
| deskew_short, logic, slicer (12 samples), txdrv, rxclk_threshold | 24 | 30, 42.5, 4.3 to 5.1, 0.3 to 0.7, 0.3 to 3.2 | 2.3, 2.4 | |
| planted faults: model at sf under the buffer fault, deskew_short, logic | 3 | 265, 28, 48 | 5.7, 6.0 | |
| other block benches, logic bench and faults together | | | 20.3, 21.5 | 9 |
| builds, unit tests and the drawn buffer's sign-off | | | 3.5, 3.7 | 1, for the drawn buffer's sign-off |
| total | | | 129.7, 137.9 | 100 |

The benches that hold the budget back are the model bench (9.0 CPU minutes over its line on the faster kind), the rxclk runs (7.5 over), the deskew bench (4.5 over) and the new capture deck, which alone takes 13.1 CPU minutes of the 9 that the plan left for every smaller bench and the faults. The lane bench is 1.6 CPU minutes over its line on the faster kind and within it here. The wall time stands about 1.9 minutes over its 18.

The fresh-clone CI run on c0fcf87 (measured the same way) ran the decks of b42621d unchanged, since only the record readers, comments and docs had changed, and printed every row's figure as that run did. It took 27.7 minutes of wall time (1662 s) and 198.9 CPU minutes (11799 s user and 137 s system): the spec check 1478 s and the planted faults 139 s. The reference deck, run alone here just before it, took 977.2 CPU s, so by it the run stands for about 22.7 minutes and 163 CPU minutes on the faster kind. The benches' printed CPU seconds rose against b42621d by unequal factors: the lane 775 to 1055 a corner, the model 418 to 579 and the deskew bench 376 to 503 (1.5 to 2.1 times), the capture deck 171 to 185 and the rxclk runs 1302 in all (1.2 times), while the reference deck rose 1.3 times. With all 8 cores busy the machine was slower that day than one deck run alone shows, so the reference deck's scale understates such a run, and neither run shows the 18 minutes and 100 CPU minutes met.

The fresh-clone CI run on fb66bd7, measured the same way, took 37.8 minutes of wall time (2267 s) and 275.9 CPU minutes (16435 s user and 124 s system): the spec check 2107 s and the planted faults 137 s. It ended in SIGNOFF OPEN with 42 of 50 spec items met and every failing one on the pending list, all three planted faults caught, the drawn buffer's sign-off in SIGNOFF PASS and 480 unit tests passing. The reference deck was not run beside it, so it is not scaled to the faster kind. The rxclk bench alone printed 7599 CPU s over its 66 runs (126.7 CPU minutes, 46 to 488 CPU s a run), against 1302 on c0fcf87, because it now runs the real clock path: the forwarded clock lane, the channel and the deskew line, about 1,100 transistors where the stand-in path had 280. About 29 CPU s of each run go to ngspice's expansion of the kit's device subcircuits, which grows with the square of the device count (12 s for one deskew line alone, 42 s for two and 152 s for four), and the rest to about 1.9 CPU s a simulated nanosecond at sf. The CI run is about twice the plan's CPU budget, and on the slower kind it would take more than 120 minutes.

The fresh-clone CI run on 7a395a5, whose rxclk deck reads the trimmed pad before its walk in place of inside it, took 41.1 minutes (2465 s) and 299.4 CPU minutes (17829 s user and 135 s system), the rxclk bench 9022 CPU s, with the same verdicts: 42 of 50 spec items met, every failing one pending, three planted faults caught, the drawn buffer in SIGNOFF PASS and 480 unit tests passing. The extra stop in the deck moved the duty figures by up to 2.5 ps (`duty_after_trim` 0.0230 UI at sf, `dcc_step` 11.69 ps at ss). The results table's rxclk rows now come from the bench at its 5 ps step (1c69794, below).

The fresh-clone CI run on c7f060b, whose rxclk deck runs at a 5 ps step with ngspice's default tolerance and no device bypass (1c69794), took 103.5 minutes of wall time (6207 s) and 759.3 CPU minutes (45265 s user and 292 s system): the spec check 5898 s and the planted faults 261 s. It ended in SIGNOFF OPEN with 43 of 50 spec items met and every failing one on the pending list, all three planted faults caught, the drawn buffer in SIGNOFF PASS and 488 unit tests passing, and every rxclk duty table equal, code for code, to the `signoff sim` run on 1c69794 that the results table gives. The rxclk bench's 66 runs printed 29247 CPU s, 3.2 times the 9022 of 7a395a5, for the finer step and the runs without device bypass (Design failures, Readings scattered by the step, the tolerance and device bypass). The reference deck was not run beside it, so it is not scaled to the faster kind; at this machine's speed the run is about five times the plan's 145 CPU minutes, its wall time lies within 17 minutes of the CI's 120 here, and on the slower kind it would take far more than 120 minutes.

The CI run on 7260691, with the same decks, did not finish within CI's 120 minutes. The rxclk bench now runs the clock path as three decks in turn, each fed with one steady period of the one before it, so that the deskew line's 610 transistors run for 9 ns a run in place of every code's (Design failures, CI past two hours on the rxclk bench). In `signoff sim signoff/haskew.toml rxclk -j 5` on e33c7fa, with the step study's two runs beside it, its 66 runs printed 7,904 CPU s (52 to 297 a run), 3.7 times less than on c7f060b. The plan's reference deck, run here that day beside other runs, took 2,598 CPU s, between the faster kind's 850 and the slower kind's 3,900, so a CPU minute here stands for about a third of one on the faster kind.

The fresh-clone CI run on 8b329b8, measured the same way with nothing else running, took 55.6 minutes of wall time (3334 s) and 407.4 CPU minutes (24220 s user and 225 s system): the spec check 3026 s and the planted faults 265 s. It ended in SIGNOFF OPEN with 43 of 50 spec items met and every failing one on the pending list, all three planted faults caught, the drawn buffer in SIGNOFF PASS and 511 unit tests passing, and every rxclk figure equal, run for run, to the `signoff sim` on e33c7fa that the results table gives. The benches printed, in CPU s: rxclk 7,820 over its 66 runs, lane 6,422, model 3,507, deskew 3,339, the capture deck 1,893, and the rest under 250 together. By the reference deck's 2,598 CPU s against about 850 on the faster kind, a rough scale because that deck ran beside other runs, the CI run stands for about 133 CPU minutes and 18 minutes of wall time on the faster kind. The plan's budget before the flow joins CI, 100 CPU minutes and 18 minutes there, is not met, nor is 145 with the flow's 45; the rxclk bench alone stands for about 43 CPU minutes against its line of 12, and the lane, model and deskew benches for about 35, 19 and 18 against 45, 17 and 16.

The fresh-clone CI run on 280297a, the last code, measured the same way with nothing else running, took 31.1 minutes of wall time (1864 s) and 228.9 CPU minutes (13534 s user and 197 s system), the spec check 1678 s and the planted faults 156 s, with every verdict and figure as below. The fresh-clone CI run on 7710d51, measured the same way with nothing else running, took 30.0 minutes of wall time (1799 s) and 217.8 CPU minutes (12875 s user and 193 s system): the spec check 1606 s and the planted faults 159 s. It ended in SIGNOFF OPEN with 43 of 50 spec items met and every failing one on the pending list, all three planted faults caught (the mixed seed with 25 failed logic cases), the drawn buffer in SIGNOFF PASS and 513 unit tests passing. Every figure of the slice equals the CI run on 5ee740a that the results table cites (32.2 minutes and 230.2 CPU minutes) and the one on ade874e (30.1 minutes and 212.8 CPU minutes), because each logic change between them repeats every logic bench figure. The benches printed, in CPU s: rxclk 3,750 over its 66 runs, lane 3,703, model 2,168, deskew 1,715 and logic 85. The reference deck (`signoff sim signoff/haskew.toml deskew --corner tt` on a worktree of e2defa4) took 1,035 CPU s here that evening, run beside light work, so a CPU minute here stands for about 0.82 on the faster kind and the run for about 179 CPU minutes there, still over the plan's 100 before the flow.

Against the CI run on bd81a69, whose reference deck took 809.2 CPU s, the cuts were these (Design failures, Time points after the sources' breakpoints, Code read before it settled at ss, Shorter deskew words, and CI over the plan's CPU budget):

- The lane deck's clock, words and neighbours are behavioural sources, which set no breakpoints, so the lane takes about a third fewer time points (12943 to 8377 at tt); the lane part fell from 430 to 587 CPU s a corner to 249 to 369. The lane's clock path deck runs 12 ns in place of 15 (80 to 95 CPU s to 36 to 46).
- The rxclk deck reads each code from the first clock edges after its settling and changes the code at once, in place of a fixed window (1470 to 1103 CPU s in all).
- The deskew bench reads each word until 0.2 ns past the next change and a fine change 1.175 ns past its settling (269 to 315 CPU s a corner to 222 to 239).
- The model bench is unchanged: every cut that was tried there moved a figure that a row rests on.

The receive path's capture deck, which the specification's PRBS rows now stand on, adds 12.3 CPU minutes. `doc/datasheet.rst` (Simulation cost) keeps the earlier records of CPU times and the experiments that cut them.

## The model bench

`python3 -m haskew.model` serves as the command bench `model`. At each corner it runs short decks of the blocks (the data path to the slicer input with the forwarded clock lane beside it, the whole clock path at deskew code 128 stepping the duty codes, the clock receiver and the deskew line stepping the deskew codes, the slicer, and the noise of each clock path stage), builds the statistical eye from the measured rising and falling step responses, crosstalk, jitter and noise, and prints the timing margin at an estimated 1e-12 error rate with the jitter it assumed. It writes the corner's link table for the logic bench into its run folder and prints the model eye on the lane's pattern, which the lane bench compares with the transistor eye. The block decks run in the bench's own folder, up to three at a time while the machine has a free core and one after another when it has none, and the bench prints each one's CPU seconds; the four drift sweeps of the logic run the same way. The clock and drift decks run at a 3 ps time step, which puts ck_s within 1.5 ps of a 1 ps step at tt and ss, and the line deck, which gives only each code's change from code 128, at 5 ps, and the clock deck drives its pad through the forwarded clock lane itself, so that the clock path sees the lane's own pad duty. `doc/model.rst` describes the model and holds its figures by corner.

## Channel and pads

The package channel is a model of our own (`spice/channel.spice`): 20 RLGC sections for 10 mm of 50-ohm line, with skin loss as parallel R-L branches and dielectric loss as a shunt R-C branch. It loses 3.0 dB at 1 GHz between 50-ohm ends and has 60 ps of group delay. Most of the loss is DC resistance (32 ohm over 10 mm, as on fine-line routing), because a line only 65 ps long can't lose 3 dB at 1 GHz in its dielectric. NEXT is -34 dB and FEXT -39 dB at 1 GHz for each neighbour, between 50-ohm ends. The pad cell measures 195 fF at 0.9 V at tt (bench `channel_pad`). It clamps with the drain junctions of a gate-grounded nfet and a pfet with its gate at VDD, because the kit's ESD diode models stopped the lane's transient on the receiving pad's undershoot (see `doc/failures.rst`). `doc/channel_loss.png` is made by `python3 -m haskew.channel plot doc/channel_loss.png`, which runs `benches/channel_ac.sp` in ngspice, and `python3 -m haskew.channel figures` prints the figures quoted here.

![channel loss](doc/channel_loss.png)

## The logic

The link logic is in `rtl/`, one module a file, and `doc/logic.rst` describes it with its ports and registers. `python3 -m haskew.logic` serves as the command bench `logic`: it runs the testbench `tb/hs_tb.sv`, which `make tb` builds in Verilator from the sources before sign-off (the lane and model benches train on the same binary), through 25 cases of training, alignment, windows with their realignment and whole-word check, hops, idle, retraining and failure on synthetic link tables, and runs the reset test `tb/hs_reset_tb.sv` in Icarus. Its drift runner, `haskew.logic.drift_sweeps`, is what the model bench calls with each corner's link table.

The flow script (`python3 -m haskew.flow`, or `make flow`) runs `hs_ctrl` through the stock OpenROAD flow of the installed tree (`$FLOW_HOME`) on sky130hd with 4 cores, from the sources in `flow/`: the flow's configuration, the SDC and a hook that writes each corner's worst slack after extraction. The flow repairs and times two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% derate early and late in the SDC. The core clock is 125 MHz, the gearbox clock 250 MHz, and each lane's word clock 250 MHz, with the FIFO crossings bounded at one word clock period. It prints the worse setup and hold slack of the two corners, the detailed router's violation count and its CPU seconds. The flow's own `make lvs` fails as installed, so it is left out. The logic synthesised to 186,999 cells, 143,981 of them in the 16 `hs_train` instances. Synthesis alone took 11.2 minutes and 660 CPU seconds here, and the one run was stopped in the floorplan after 22 minutes, so the flow has no figures yet (see `doc/failures.rst`, Logic too large for the flow). Each engine has since shed its run table, multiplier and code store (6,261 to 3,195 cells for `hs_train` alone by `make module-cells`), but `hs_ctrl` has not been put through the flow's synthesis again. Until the logic is smaller, `signoff/haskew.toml` leaves the flow out, because one run would take far longer than the CI's time, and the three flow rows stand in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/logic.rst`: the link logic, its ports, registers and testbench.
- `signoff/pending`: every row, part and planted fault not yet met or built, printed by CI.
