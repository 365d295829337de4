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

Every figure is from ngspice on the schematic, with the drawn clock buffer simulated from its extraction (capacitance only) in every bench that holds it. "Worst" is over the five locked corners unless the row says otherwise. Unless a row says so, the figures come from the CI run on bd81a69 (`.ci/run` in a fresh clone with an empty HOME, on this 8-core machine), whose slice sign-off ended in SIGNOFF OPEN with 43 of 48 spec items met and every failing one on the pending list, all three planted faults caught, 432 unit tests passing, and the drawn buffer's own sign-off in SIGNOFF PASS. `doc/datasheet.rst` has the figures by corner. It also gives every block bench at four crossings of process, supply, temperature and passives that the locked corners do not hold.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| prbs_tt_rise_errors, prbs_tt_fall_errors | 0 | 0 and 0 over 254 bits (127 a path) at the codes trained on the model (deskew 106, duty 39) | CI on bd81a69, lane at tt, 303 bit times in one run | met |
| prbs_tt_bits, prbs_tt_path_bits | at least 254, 127 | 254, 127 | the same | met |
| prbs_rise_errors and the other every-corner lane rows | 0 errors at every corner | 0 and 0 at all five corners, 254 bits each | CI on bd81a69 | met |
| eye_width | at least 0.55 UI | 0.8960 UI worst (fs), 0.9494 at tt | CI on bd81a69, extracted buffer | met |
| eye_height | at least 200 mV | 1247 mV worst (fs), 1536 at tt | CI on bd81a69, extracted buffer | met |
| energy | at most 25 pJ/bit | 6.655 pJ/bit at tt | CI on bd81a69, lane at tt over one whole PRBS7 repetition | met |
| tx_impedance | 40 to 60 ohm | 41.3 to 58.9 ohm | CI on bd81a69 | met |
| slicer_offset | within 30 mV, 3 sigma of 12 samples | -14.7 mV | CI on bd81a69, samples at tt | met |
| clkrx_threshold (own) | within 150 mV of mid-rail | -118 mV worst (sf) | CI on bd81a69 | met |
| duty_after_trim | at most 0.03 UI, input within 0.1 UI | 0.0062 UI worst (ss, +0.1 UI), 25 points | CI on bd81a69, extracted buffer | met |
| duty_after_trim_mismatch | at most 0.03 UI, 10 samples | 0.0050 UI worst | CI on bd81a69, samples at tt | met |
| duty_after_trim_swapped_supplies_sf, _fs (own) | at most 0.03 UI | 0.0038 and 0.0040 UI | CI on bd81a69, the exchanged split only | met |
| duty_after_trim_0p12 (own) | at most 0.03 UI, input 0.12 UI either way | 0.0058 UI worst (ss) | CI on bd81a69 | met |
| duty_after_trim_sf_0p1 (own) | at most 0.03 UI at sf and +0.1 UI | 0.0032 UI | CI on bd81a69, the sf +0.1 UI run that duty_after_trim shares | met |
| dcc_range, dcc_range_ff (own) | at least 75 ps, at least 110 ps at ff | 112.0 ps worst (ff) | CI on bd81a69, extracted buffer | met |
| dcc_step | at most 10 ps | 7.01 ps worst (ss) | CI on bd81a69 | met |
| clkbuf_dcc_range (drawn buffer alone) | at least 75 ps | 112.6 ps worst (ff), 163.1 at most, extracted | `signoff run signoff/rx_clkbuf.toml` in CI on bd81a69, SIGNOFF PASS | met |
| deskew_step | at most 12 ps | 8.88 ps worst (sf), 8.33 at ss | CI on bd81a69, switched-load line, 10 ps time step | met |
| deskew_monotonic | smallest step at least 0 | 2.98 ps smallest (ff) | the same | met |
| deskew_range | at least 500 ps | 1101 ps at ff, up to 1754 ps at ss | the same | met |
| deskew rows of the project's own | narrowest phase at least 175 ps, own duty within 10 ps and moving at most 5 ps over one UI, no glitch, at least 1050 ps at ff, at most 450 ps at code 0 at tt, coarse groups within -3% and +7% of 16 fine units, the line at most 1.1 pJ/bit at tt | 405 ps (fs); own duty 7.05 ps worst (fs); moves 2.44 to 5.34 ps (misses at sf only); 0 glitches; 1101 ps; 3490 ps; -2.39% to +4.66%; 1.076 pJ/bit | the same | open for the duty change at sf and the insertion, see `signoff/pending` |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 8 cases, 0 unknown outputs | 0, 21, 0 | CI on bd81a69, RTL on synthetic link tables | met |
| margin_1e12 (stretch) | at least 0.3 UI at an estimated 1e-12 | 0.824 UI worst (fs), a model estimate with the random jitter of the clock path's .noise run (1.16 ps at ff to 2.57 ps at ss, one sigma, as the lane bench prints it for its training's bathtub), 10 ps of assumed periodic jitter peak to peak and 2 mV of assumed voltage noise | CI on bd81a69, model bench at each corner | printed, gates nothing |
| model_eye_width, model_eye_height | within 20% of transistors | 0.74% (sf) and 0.92% (fs) worst | CI on bd81a69 | met |
| model_sampling (own) | each slicer's sampling offset from its eye centre, model against lane, within 0.05 UI | 0.0107 UI worst (ss), 0.0037 to 0.0094 elsewhere | CI on bd81a69, the lane's clock path at a 2 ps step | met |
| centre_drift, centre_drift_sf (own) | at most 0.05 UI | 0.0467 UI worst (sf), 0.0335 to 0.0419 elsewhere (0.0414 at ss), from the logic's four drift sweeps on each corner's model | CI on bd81a69 | met, with 0.0033 UI to spare at sf |
| drift_stream_failures (own) | 0 failed checks | 0 at every corner | CI on bd81a69 | met |
| flow_setup, flow_hold, flow_route | no negative slack at the slow and fast corners, 0 route violations | none yet: 186,999 cells after synthesis, the run stopped in the floorplan | `make flow`, by hand | open |

The planted faults were all caught in that run: the deskew unit on the wrong line moved `deskew_boundary_steps_tt` (-14.71 ps against 5.37 on the product), the mixed seed moved `logic_bench` (20 failures), and the weak ckb_s driver of the clock buffer moved `centre_drift_sf` (the model bench on the patched copy at sf read a centre error of 0.5 UI and 17 failed checks, against 0.0467 UI on the product).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem, Magic (the clock buffer's layout), Verilator (the logic testbench, which the lane bench also trains in), Icarus Verilog (the reset test) and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A whole CI run took 21.0 minutes on this 8-core machine on bd81a69 (CPU time, below), which stands for about 23 minutes on the faster kind of machine and about 100 minutes on the slower kind by the plan's reference deck, run here just before it.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the cells and runs the typical lane, printing its bits, eye and energy |
| `make test` | `signoff run` on `signoff/haskew.toml` over every corner, with the unit tests and `signoff run` on `signoff/rx_clkbuf.toml` beside it; their output is printed after the first run's |
| `make netlists` | xschem netlists of every leaf cell |
| `make tb` | the logic's Verilator testbench in `build/tb`, from `rtl/` and `tb/hs_tb.sv`, which the lane, model and logic benches run |
| `make layout` | the clock buffer's layout in `build/layout`, written by Magic from `layout/rx_clkbuf.py`; `make picture` redraws `doc/clkbuf_layout.png` |
| `signoff sim signoff/haskew.toml BENCH --corner tt` | one bench at one corner, while designing |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, by hand and never in CI while the logic is too large for it |
| `make steps STEP_CORNER=tt` | the lane deck's and the clock path deck's time steps against a fine reference at one corner (`signoff/steps.toml`), by hand and never in CI (`doc/datasheet.rst`, Lane time step) |
| `make -k -j2 crossed` | every block bench, the receive path's capture deck and the whole lane at the four crossings of `signoff/crossed.toml`, about 140 CPU minutes, by hand and never in CI (`doc/datasheet.rst`, Crossed corners); `CROSSED_BENCHES="rx_capture lane"` runs those two alone |

`.ci/run` installs what it uses, runs `make test` on a clean tree and prints `signoff/pending`. The Python packages are numpy, scipy, matplotlib and pytest, from PyPI.

## The lane bench

`python3 -m haskew.lane` serves as the command bench `lane`. It first trains on the model. It runs the model's block decks at its corner (the same decks as the model bench, run again in its own folder, but for the drift deck, which its training does not use), builds the corner's link table, and hands it to the logic's Verilator testbench for one training of all 16 lanes from reset with the register defaults and seed 1. Lane 0, which has no package skew, gives the deskew and duty codes. The bench prints them with lane 0's four eye edges, `ui_codes` and failure bits, and stops with the reason if the lane reports `no_eye`, `duty_out_of_range` or a time-out, if any of the other 15 lanes ends training with one of those flags, or if the receiver does not reach the data state. It then runs the whole transistor lane with those codes: PRBS7 at 2 Gb/s with 8 bits of lead-in, both neighbours carrying PRBS7 at other offsets from 50-ohm sources with 60 ps edges, the forwarded clock lane, the shared clock receiver with the other 15 lanes as an estimated load, and every receive block. The deserialised words are compared with the bits sent over the doubled pattern, each slicer's path apart. The neighbours leave their sources when the victim's first bit leaves its pad, at the launch delay that the model's data run measured at the corner. The forwarded clock lane is its mux with the inputs tied to the rails, because the serialiser's inputs are tied to 1 and 0, and the serialiser's clock inputs stay on ck1g as a capacitor.

The lane runs as one transient of 303 bit times: both dies leave reset at 2 ns, the first bit leaves its pad at 10.45 ns, then come 8 bits of lead-in, the 254 compared bits, and 10 ns for the last of them to leave the deserialiser. The first compared bit reaches the slicers at about 14.6 ns, after the sampling clocks hold their phase (from 10 ns at ss in the lane's clock path deck). The forwarded clock, the eight data words and the two neighbours are behavioural sources with the same corners through the same source resistors, because an independent source sets two breakpoints at every edge and ngspice cuts its step to a tenth after each, which cost the lane a third more time points (Design failures, Time points after the sources' breakpoints). The energy is read over the last whole PRBS7 repetition. Both transmit muxes' outputs are held at 0 V while the transient's operating point is found, because at ff gmin stepping leaves them part way between the rails (Design failures, Clock deck's operating point at ff). Until the CI run on f49973b the lane ran 323 bit times, with the reset at 4 ns and 24 bits of lead-in.

The bench also prints the eye at the slicer input (width at vref, height about vref as twice the smaller distance from vref to the inner eye edges) and the model's eye on the same pattern, lead-in and compared bits, with `model_width_error_pct` and `model_height_error_pct` (100 times the difference over the transistor figure). It prints the clock-based duty distortion that the time-interval estimator finds on the data at the slicer input, the duty of the sampling clocks after trim, the energy of every supply group over one whole PRBS7 repetition, the time points of the lane run, and the CPU seconds of each block deck, of the block runs, of the training and of the lane apart and in all. Because width and height pass even for an ideal square wave at the rails, it also holds each slicer's sampling offset from its own eye centre against the offset that the model's link table predicts at the same codes (`lane_sampling_rise_ui`, `model_sampling_rise_ui` and the falling pair). The lane's 20 ps time step puts ck_s and ckb_s about 27 ps late against a 2 ps step, while the clock pad and the slicer input move together, so the lane's offset is taken in two parts. The sampling clocks less the clock pad come from the lane's own clock path, cut from its netlist and run for 12 ns at a 2 ps step with the default reltol, reading its last 2 ns (within 0.4 ps of a 1 ps step at tt, ss and fs), and the pad less each slicer's eye centre from the lane itself. The datasheet (Lane time step) gives the study, which `make steps` runs again. The worse slicer's difference, `model_sampling_ui`, is judged by the project's own row `model_sampling` at 0.05 UI. With them it prints the random jitter, periodic jitter and voltage noise that the training's bathtub assumes (`sigma_rj_ps`, `pj_pp_ps`, `sigma_noise_mv`). `doc/model.rst` describes the measurement.

Every corner, ss included, compares 254 bits with no error on either path at the codes that the logic found on its own corner's model (CI on bd81a69). At ss the lane trained to deskew code 109 and duty code 35, and its eye at the slicer input was 0.925 UI wide and 1312 mV high. At every corner the model's eye is within 0.74% of the transistor eye in width and 0.92% in height, the sampling clock's duty after trim in the lane is within 0.0152 UI (fs, against 0.0084 UI at sf in the CI run on f49973b, read at the lane's 20 ps step and judged by no row; the rxclk rows hold the trimmed duty), and each slicer's sampling offset from its own eye centre agrees between the lane and the model within 0.0107 UI (ss). The lane runs cost 1.42 (ss) to 1.94 (ff) CPU s a bit, against the plan's 2.

`python3 -m haskew.lane training LINK_TABLE PNG` runs the same training on a link table that the lane or model bench wrote, and draws the trained lane's codes. `doc/training_tt.png` is the plot that the lane bench drew at tt in the CI run on a50fd9c, and `doc/eye_tt.png` the eye of that run.

![training at tt](doc/training_tt.png)

![eye at tt](doc/eye_tt.png)

## CPU time

The CI run on bd81a69 (`.ci/run` in a fresh clone, empty HOME, on this 8-core machine, nothing else running) took 21.0 minutes of wall time (1257 s): the slice's spec check 18.3 minutes (1095 s), its three planted faults 2.1 minutes (127 s), and the drawn buffer's sign-off and the 432 unit tests beside them. The benches printed about 8,500 CPU seconds in the spec check, so the 8 cores were busy for about 97% of it.

The plan sets its bars by the tt deskew bench of e2defa4, which takes about 900 CPU s on the faster kind of machine and about 3900 on the slower. Run alone here just before that CI (`signoff sim signoff/haskew.toml deskew --corner tt` on a worktree of e2defa4), it took 809.2 CPU s, against 845.5 before the CI run on f49973b a day earlier. By that factor the run stands for about 23.3 minutes on the faster kind, against the bar of 25, and about 100 minutes on the slower kind, against 60, so the faster kind's bar is met and the slower kind's is not. The plan's goal is 200 CPU minutes on the slower kind, and the benches' 141 CPU minutes here are about 680 there.

The command benches and the rxclk deck printed these CPU seconds in that run.

| Bench | Runs | CPU s a run in that CI | Plan's goal, CPU s a run on the slower kind |
|---|---|---|---|
| lane: block decks, training, the lane's clock path at 2 ps, the lane in one run of 303 bit times | 5 | 727 to 928 (block decks 216 to 245, of which the clock deck 120 to 135 and the line deck 55 to 60; clock path 80 to 95; lane 430 to 587, 1.42 to 1.94 CPU s a bit) | 840 |
| model: its own block decks, the model and the logic's drift sweeps | 5 | 280 to 339 (clock deck 78 to 99, line deck 45 to 56, drift deck 61 to 132, the last at tt with four drift ends) | 420 |
| model under the planted buffer fault, at sf | 1 | 278 | 420 |
| deskew: 256 codes in four parts, two at once while a core is free | 5 | 269 to 315 | 360 |
| deskew_short (tt only, and under its planted fault) | 2 | 32 and 33 | 120 |
| rxclk | 64 | 6.5 to 87.4, 1470 in all | 24 |
| logic (and under its planted fault) | 2 | 40.7 and 49.6 | 120 |
| slicer (12 samples), txdrv, rxclk_threshold | 22 | not printed by their decks | |

Against the CI run on f49973b (25.9 minutes, on a day when the reference deck took 845.5 CPU s), the lane bench printed 727 to 928 CPU s a corner against 814 to 999, the model bench 280 to 339 against 440 to 575, and the deskew bench, which did not change, 269 to 315 against 348 to 376, so about a tenth of the change is the day's speed; the 64 rxclk runs printed 1470 CPU s, against 1419 s of summed wall time then, and the planted faults took 127 s against 201. The changes:

- The clock and drift decks hold the forwarded clock's mux output at 0 V while the operating point is found and start the clock after 1 ns in place of 9 (Design failures, Clock deck's operating point at ff).
- A window after a duty change settles 2.5 ns in place of 3.0, and the line deck runs at 5 ps in place of 3 (Statistical model, Clock and line decks).
- The lane leaves reset at 2 ns in place of 4 with 8 bits of lead-in in place of 24, so it runs 303 bit times in place of 323.
- The model's block decks run up to three at a time and its four drift sweeps side by side, each further run only while a core is free. That shortened the planted buffer fault's run, on a machine with idle cores.

`doc/datasheet.rst` (Simulation cost) keeps the earlier record of CPU times and the experiments that cut them.

## The model bench

`python3 -m haskew.model` serves as the command bench `model`. At each corner it runs short decks of the blocks (the data path to the slicer input with the forwarded clock lane beside it, the whole clock path at deskew code 128 stepping the duty codes, the clock receiver and the deskew line stepping the deskew codes, the slicer, and the noise of each clock path stage), builds the statistical eye from the measured rising and falling step responses, crosstalk, jitter and noise, and prints the timing margin at an estimated 1e-12 error rate with the jitter it assumed. It writes the corner's link table for the logic bench into its run folder and prints the model eye on the lane's pattern, which the lane bench compares with the transistor eye. The block decks run in the bench's own folder, up to three at a time while the machine has a free core and one after another when it has none, and the bench prints each one's CPU seconds; the four drift sweeps of the logic run the same way. The clock and drift decks run at a 3 ps time step, which puts ck_s within 1.5 ps of a 1 ps step at tt and ss, and the line deck, which gives only each code's change from code 128, at 5 ps, and the clock deck drives its pad through the forwarded clock lane itself, so that the clock path sees the lane's own pad duty. `doc/model.rst` describes the model and holds its figures by corner.

## Channel and pads

The package channel is a model of our own (`spice/channel.spice`): 20 RLGC sections for 10 mm of 50-ohm line, with skin loss as parallel R-L branches and dielectric loss as a shunt R-C branch. It loses 3.0 dB at 1 GHz between 50-ohm ends and has 60 ps of group delay. Most of the loss is DC resistance (32 ohm over 10 mm, as on fine-line routing), because a line only 65 ps long can't lose 3 dB at 1 GHz in its dielectric. NEXT is -34 dB and FEXT -39 dB at 1 GHz for each neighbour, between 50-ohm ends. The pad cell measures 195 fF at 0.9 V at tt (bench `channel_pad`). It clamps with the drain junctions of a gate-grounded nfet and a pfet with its gate at VDD, because the kit's ESD diode models stopped the lane's transient on the receiving pad's undershoot (see `doc/failures.rst`). `doc/channel_loss.png` is made by `python3 -m haskew.channel plot doc/channel_loss.png`, which runs `benches/channel_ac.sp` in ngspice, and `python3 -m haskew.channel figures` prints the figures quoted here.

![channel loss](doc/channel_loss.png)

## The logic

The link logic is in `rtl/`, one module a file, and `doc/logic.rst` describes it with its ports and registers. `python3 -m haskew.logic` serves as the command bench `logic`: it runs the testbench `tb/hs_tb.sv`, which `make tb` builds in Verilator from the sources before sign-off (the lane and model benches train on the same binary), through 20 cases of training, alignment, windows, hops, idle and failure on synthetic link tables, and runs the reset test `tb/hs_reset_tb.sv` in Icarus. Its drift runner, `haskew.logic.drift_sweeps`, is what the model bench calls with each corner's link table.

The flow script (`python3 -m haskew.flow`, or `make flow`) runs `hs_ctrl` through the stock OpenROAD flow of the installed tree (`$FLOW_HOME`) on sky130hd with 4 cores, from the sources in `flow/`: the flow's configuration, the SDC and a hook that writes each corner's worst slack after extraction. The flow repairs and times two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% derate early and late in the SDC. The core clock is 125 MHz, the gearbox clock 250 MHz, and each lane's word clock 250 MHz, with the FIFO crossings bounded at one word clock period. It prints the worse setup and hold slack of the two corners, the detailed router's violation count and its CPU seconds. The flow's own `make lvs` fails as installed, so it is left out. The logic synthesises to 186,999 cells, 143,981 of them in the 16 `hs_train` instances. Synthesis alone took 11.2 minutes and 660 CPU seconds here, and the one run was stopped in the floorplan after 22 minutes, so the flow has no figures yet (see `doc/failures.rst`, Logic too large for the flow). Until the logic is smaller, `signoff/haskew.toml` leaves the flow out, because one run would take far longer than the CI's time, and the three flow rows stand in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/logic.rst`: the link logic, its ports, registers and testbench.
- `signoff/pending`: every row, part and planted fault not yet met or built, printed by CI.
