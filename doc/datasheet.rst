Haskew datasheet
================

All figures below are from the schematic in ngspice, with the sky130A models, junction areas on every device and estimated wire loads, except those of the drawn clock buffer, which are from its extracted netlist where they say so. Each table names the bench and the run that made it. Rows that the specification asks to hold after extraction are shown here on the schematic and stay open in ``signoff/pending``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Receiver supply
     - Transmitter supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 1.80 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 1.71 V
     - 105 C
     - high
   * - ff
     - ff
     - 1.89 V
     - 1.89 V
     - -20 C
     - low
   * - sf
     - sf
     - 1.71 V
     - 1.89 V
     - -20 C
     - typical
   * - fs
     - fs
     - 1.89 V
     - 1.71 V
     - 105 C
     - typical

Transmitter
-----------

Driver output impedance at six of eight segments (bench ``txdrv``, small-signal slope at the 50-ohm operating point, ``signoff sim`` at every corner). The specification's row asks 40 to 60 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Pull-up (ohm)
     - 49.7
     - 58.2
     - 42.2
     - 49.3
     - 51.1
   * - Pull-down (ohm)
     - 49.5
     - 58.9
     - 41.3
     - 48.1
     - 52.4

The mux adds 1.9 ps of clock-phase duty error at tt and up to 10.2 ps at sf (bench ``tx_mux``, not a row). Serialiser, dividers and mux draw 0.77 pJ/bit and pre-driver, driver and line 2.28 pJ/bit at tt on a 64-bit sequence with 22 transitions (bench ``tx_energy``).

Receive clock path
------------------

Clock receiver threshold from the receiver's mid-rail (bench ``rxclk_threshold``, row ``clkrx_threshold``, limit 150 mV either way): -36 mV at tt, +2 at ss, -47 at ff, -118 at sf and +62 at fs. At sf the threshold sits 208 mV from the centre of the transmitter's swing.

Duty that the shared clock receiver adds to a clean 1 GHz clock with 200 ps edges, loaded by the lane's 235 fF of spine (bench ``rxclk_rx``, ``signoff sim`` at tt, sf and fs, no row): +9.6 ps of high time at tt, +28.5 ps at sf and -21.2 ps at fs.

Duty corrector (bench ``rxclk``, trimmed by the training's rule with edges quantised to 12 ps, measured at the code found). The bench runs the forwarded clock path as the lane wires it: ck1g from a 50-ohm source with 60 ps edges, the clock lane's mux and driver on the transmitting die's supply, both pads and the clock's channel, the shared clock receiver with the spine and the other lanes' inputs, the deskew line at code 128, the extracted buffer, and both slicers and the deserialiser's two clock flops as its load. The input duty error is the forwarded clock's at the receive clock pad, read at half the transmitting die's supply. The forwarded clock lane's mux and driver add to the error of the clock at ck1g (the mux alone up to 10.2 ps at sf, Transmitter above), so the -0.1 to +0.1 UI of the rows below is the error that reaches the pad, not the error of the transmitting die's clock. The bench (``haskew.rxclk``) runs the path as three decks in turn, each fed with one steady period of the node where the one before it ends, repeated every nanosecond by a behavioural source; a period that moves by more than 0.05 ps against the one before it fails the run. The pad deck (``benches/rxclk_pad.sp``) holds ck1g, the clock lane, both pads and the channel, with the clock receiver, its spine and the deskew head as the pad's load; it reads the pad's high time at 1.2 ns and in the second period after each change, moves ck1g's high time at 2.9, 5.9 and 8.9 ns so that the pad carries the input error within 0.01 ps (the bench fails a run whose pad is more than 1 ps off, and prints the pad's error as ``pad_dcd_ui``), and writes the pad's period from 12 to 13 ns. The line deck (``benches/rxclk_line.sp``) holds the clock receiver, its spine and the whole deskew line at code 128, fed with that period, and writes x31, the input of the line's last pair, from 8 to 9 ns. The corrector deck (``benches/rxclk.sp``) holds that last pair and the line's last stage again, the buffer and its loads, fed with x31's period; it runs one transient, which stops at each code while the code sources change, reads its first code at 5 ns and every later code from the first ck_s rise at least 3 ns after the change where three or more code bits change and 2.5 ns otherwise, with the ckb_s rise that follows, and then changes the code at once. It sweeps every code only when sign-off gives it no input (the range and step rows), and walks as the training does at every given input, zero too (``benches/rxclk_walk.spice``). The pad deck runs at a 2.5 ps step and the other two at 5 ps, all with ngspice's default tolerance and no device bypass. The figures below come from ``signoff sim signoff/haskew.toml rxclk -j 5`` on e33c7fa (extracted, every row's corners and inputs, 66 runs and 7,904 CPU s on this 8-core machine, beside the bench's step study). Until 1d488d3 the bench drove the pad from a 50-ohm source with 70 ps edges and passed the clock through a 16-inverter stand-in for the line, which hid about 0.19 UI of the path's own duty at sf (Design failures, Duty of the real clock path with the receiving die low and the transmitting die high).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Range, smaller direction (ps), row at least 75
     - 135.9
     - 163.4
     - 112.4
     - 125.4
     - 132.2
   * - Largest step (ps), row at most 10
     - 4.94
     - 9.70 (code +30 to +31)
     - 3.94
     - 7.77
     - 4.58
   * - Duty at code 0 with no input error (UI)
     - +0.029
     - +0.001
     - +0.007
     - +0.143
     - -0.100
   * - Duty after trim at -0.1 UI input (UI, code)
     - 0.0013 at +9
     - 0.0009 at +11
     - 0.0004 at +13
     - 0.0022 at -4
     - 0.0009 at +24
   * - Duty after trim at +0.1 UI input (UI, code)
     - 0.0004 at -15
     - 0.0077 at -12
     - 0.0006 at -15
     - 0.0293 at -31, out of range
     - 0.0032 at 0
   * - Worst duty after trim over -0.1 to +0.1 UI input, five points (UI), row at most 0.03
     - 0.0032
     - 0.0077
     - 0.0009
     - 0.0293
     - 0.0032
   * - Duty after trim at -0.12 and +0.12 UI input (UI), own row at most 0.03
     - 0.0022, 0.0052
     - 0.0038, 0.0021
     - 0.0019, 0.0027
     - 0.0018, 0.0639
     - 0.0018, 0.0019

At sf with +0.1 UI at the pad the walk reaches code -31 with the pair still 14.65 ps long (0.0293 UI), and the corrector reports ``duty_out_of_range``. The row is met there with 0.0007 UI to spare, at the end of the corrector's range; the reference of one transient at 2.5 ps (below) reads 14.80 ps there, 0.0296 UI, with 0.0004 UI to spare. At +0.12 UI (0.0639 UI) the own row ``duty_after_trim_0p12`` is not met, and it stays on the pending list. The largest step at ss, 9.70 ps, lies at the top positive code, where the long high phase leaves the negative nodes a short pull-up. The codes found at the other corners run from -18 (tt and ff, +0.12 UI) to +26 (fs, -0.12 UI).

Over 10 mismatch samples at tt the worst duty after trim is 0.0050 UI at +0.1 UI input (sample 8) and 0.0029 UI at -0.1 UI (samples 3 and 4), with codes from -31 to +23. Each of the bench's three decks draws its mismatch from a seed of its own, the sample's seed times three plus the deck's place, so that no device repeats another's draws. The own row ``dcc_range_ff`` holds the corrector's range at ff to the plan's 110 ps (112.4 ps).

With the two dies' supplies exchanged at the skewed corners (own rows ``duty_after_trim_swapped_supplies_sf`` and ``_fs``, transmitter at 1.71 V at sf and 1.89 V at fs, input -0.1 and +0.1 UI) the worst duty after trim is 0.0049 UI, at fs with +0.1 UI. At ss with -20 C and the transmitter at 1.89 V (own row ``duty_after_trim_ss_cold_split``) the path starts at +0.288 UI with +0.1 UI at the pad, and the walk ends at code -31 with 0.0843 UI left, against the row's 0.03 UI; with -0.1 UI it trims to 0.0069 UI at code -3. That row stays on the pending list.

The bench is held against a reference by ``make rxclk-steps``, which runs the bench as committed and then the whole path from ck1g to the sampling clocks in one transient (``benches/rxclk_full.sp``) at a 2.5 ps step with ngspice's default tolerance, from the ck1g that the pad deck trims at that step, at ss (every code, no input) and at sf (+0.1 UI at the pad), and compares the codes where the duty rows lie nearest their limits. The comparison holds the bench's replayed periods and its step together. Its last run, on e33c7fa, extracted, the two corners side by side with the bench's 66 runs beside them (``signoff sim signoff/steps.toml rxclk_step --corner C``), read these figures, in ps:

.. list-table::
   :header-rows: 1

   * - Corner and code
     - Bench
     - Reference, one transient at 2.5 ps
     - Difference
   * - ss, +28
     - 166.818
     - 166.810
     - +0.008
   * - ss, +29
     - 175.172
     - 175.174
     - -0.002
   * - ss, +30
     - 183.800
     - 183.839
     - -0.039
   * - ss, +31
     - 193.496
     - 193.487
     - +0.009
   * - sf, -31 (+0.1 UI)
     - 14.649
     - 14.799
     - -0.150

Over every code that both runs read, the largest difference was +0.079 ps at ss (code +1) and -0.232 ps at sf (code -27). The largest step at ss read 9.70 ps on the bench and 9.65 ps on the reference. The bench's runs took 253 and 176 CPU s and the reference's 2169 and 1429. The 0.2 ps that the comparison accepts at the compared codes is a fiftieth of the largest step that ``dcc_step`` allows. Design failures (Readings scattered by the step, the tolerance and device bypass; CI past two hours on the rxclk bench) gives the settings and the splits tried.

Drawn clock buffer
------------------

rx_clkbuf is a current-starved duty corrector with complementary outputs. ck_d passes an input inverter and then four starved stages. Each is an inverter whose nfet draws through a res_high_po_0p35 of about 1.8 kohm at tt, and it is followed by a low-threshold inverter and a restoring one. The starved nodes s1 and s3 slow the falling edge of ck_d and so lengthen the high phase of ck_s (positive codes, dcc5 low), and s2 and s4 slow its rising edge (negative codes). Each sign's 31 units of MOS gate load (0.5 by 0.5 um, about 2.4 fF) are split over its two nodes as in the table below, so that no node carries more than 16 units. s4 also holds one fixed unit, which centres code 0. The signs alternate along the chain, because a node of the other sign gives back the code-0 delay of a starved stage between the two nodes of one sign (Design failures, Two nodes of one sign in a row). After the last stage the clock parts at n9 into a transmission gate (t1) and an inverter (u1), the gate the slower of the two so that code 0 sits near the middle of what the clock path needs, and two drivers give ck_s and ckb_s.

.. list-table::
   :header-rows: 1

   * - Size bit
     - Units on the first node of its sign (s1 or s2)
     - Units on the second node (s3 or s4)
   * - dcc0
     - 1
     - 0
   * - dcc1
     - 1
     - 1
   * - dcc2
     - 2
     - 2
   * - dcc3
     - 4
     - 4
   * - dcc4
     - 8
     - 8

Each size bit drives one line (byp) to its units on both nodes of its sign, 10 to 28 fF of wire, so its driver grows with the bit's weight. At ss the driver of bit 0 lifts its line from 10 to 90% in about 0.3 ns.

The buffer is drawn in Magic by one script, ``layout/rx_clkbuf.py`` (``make layout``), device by device with the schematic's sizes. Its 179 transistors (cap fingers counted one by one) stand in one row, pfets above nfets on shared gates, between an n-well tap row under VDD and a substrate tap row under VSS, with a p+ guard ring tied to VSS around the whole block. The code lines and the outputs run on met1 tracks in a channel above and one below the row, reached by met2 stubs. Each starved node runs instead on a met1 bar through the row with a contact on every cap finger. Every other node of the clock path is a short met1 strap in the gap between the pfets and the nfets: the split node n9 on the centre line, t1 0.45 um above it, crossing n9 without a contact, and u1 0.45 um below. Each resistor lies flat next to its starved nfet and meets its source on li. Every port is labelled on met1 in the top cell. ``make picture`` redraws the picture below from the built GDS.

.. image:: clkbuf_layout.png

The block alone is signed off by ``signoff run signoff/rx_clkbuf.toml`` (kind analog): the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, and extraction with capacitance only. Its row ``clkbuf_dcc_range`` holds the corrector's range in the smaller direction to at least 75 ps on the block's own bench ``clkbuf``. That bench drives ck_d from a 50-ohm source through four inverters of 0.84/1.68 um with 10 fF each, loads ck_s and ckb_s with two slicers and 12 fF of wire each, and reads the duty at codes -31, 0 and +31 from 4 ns on. Figures from ``signoff run signoff/rx_clkbuf.toml -j 5`` on the cell and layout with the output pass gate at 1.0 and 0.5 um (the commit after 1d488d3), extracted. DRC, LVS, extraction, the row at every corner and the planted fault ``clkbuf_contact`` passed, and the run ended in SIGNOFF PASS. The pass gate is narrower than the inverter beside it, so the ck_s path is the slower of the two and code 0 sits 23 to 46 ps lower than with the pass gate at 1.68 and 0.84 um, which the rxclk bench's real clock path needs (Design failures, Duty of the real clock path with the receiving die low and the transmitting die high).

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn buffer
   * - Outline, including the guard ring (um)
     - 198.6 x 20.2
   * - Area, sign-off figure ``rx_clkbuf.area_um2`` (um2)
     - 4066
   * - Wiring capacitance, sign-off figure ``rx_clkbuf.wiring_fF`` (fF)
     - 520.7
   * - Wire on s1, s2, s3 and s4, the starved nodes, from the extracted netlist (fF)
     - 6.0, 6.0, 5.6 and 6.0
   * - Wire on n9, t1 and u1, the output split, from the extracted netlist (fF)
     - 2.0, 1.8 and 1.4
   * - Wire on each code line (byp), from the extracted netlist (fF)
     - 10 to 28
   * - DRC, KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 150 devices (parallel fingers merged), 71 nets and 11 ports match

Bench ``clkbuf``, duty error of ck_s against ckb_s in ps at codes -31, 0 and +31, and the range in the smaller direction (row at least 75 ps). The schematic rows come from ``signoff sim signoff/rx_clkbuf.toml clkbuf --corner X --schematic`` on the same cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Duty at codes -31, 0 and +31, extracted (ps)
     - -132.4, +3.4, +138.6
     - -172.4, -8.5, +179.2
     - -103.3, +9.1, +123.6
     - -102.1, +26.1, +165.9
     - -141.2, -6.5, +125.7
   * - Range, extracted (ps)
     - 135.1
     - 164.0
     - 112.4
     - 128.2
     - 132.2
   * - Duty at codes -31, 0 and +31, schematic (ps)
     - -129.9, +3.8, +139.7
     - -170.1, -7.2, +154.7
     - -105.4, +8.3, +124.8
     - -104.1, +25.7, +154.4
     - -135.2, -6.5, +128.7
   * - Range, schematic (ps)
     - 133.7
     - 161.9
     - 113.7
     - 128.7
     - 128.7

In a scratch run of the clkbuf bench's deck at ss on the extracted netlist, a fresh transient for every code with the fall of each starved node timed from 90 to 10% of the supply, the longest ramp is 317.6 ps (64% of half a period), on s4 at code -31, and s1 reaches 312.3 ps at code +31, a little over the 60% that the plan names (Design failures, Ramps at ss after extraction).

With the layout key on rx_clkbuf in ``signoff/parts/clock.toml`` (``parasitics = "c"``), the rxclk, lane and model benches of ``signoff/haskew.toml`` simulate the extracted netlist at every corner, and no estimated wire load in the benches stands for wiring inside the buffer.

In the lane, with this extracted netlist, the buffer draws 0.510 pJ/bit at tt (0.462 at ss, 0.546 at ff, 0.469 at sf and 0.587 at fs) from its own supply, against 0.326 pJ/bit for the first drawn buffer's schematic at tt and the plan's 0.3, because each sign now runs its clock through two starved nodes. These figures and the lane's eye at every corner come from the CI run on 3ce2574 (Lane, below).

Under the planted fault ``clkbuf_sizing`` (the ckb_s driver's pfet at 1 um in the schematic and the layout, ``signoff sim signoff/haskew.toml rxclk --corner sf --samples 0 --at dcd_in_ui=-0.1,0.1 --at vdd_tx=1.89`` on a patched copy of fe73c65, extracted, with the bench's earlier fast pad source and stand-in line) the buffer starts at +0.419 UI with +0.1 UI at the input, the walk stops at code -31 out of range and 0.164 UI is left. With -0.1 UI at the input it starts at +0.212 UI and trims to 0.0043 UI at code -26. The fault's ``[[fault]]`` entry reruns the model bench's own row ``centre_drift_sf``, so that the fault moves a row of the model. On a patched copy of 9111fdc the model bench at sf, running its own block decks, read a centre error of 0.5 UI with 10 failed checks in its drift sweeps, where two sweeps never reached data, against 0.032 UI on the product (``signoff sim signoff/haskew.toml model --corner sf``, 484 and 558 CPU s). The own row ``duty_after_trim_sf_0p1`` holds the duty at sf and +0.1 UI and shares its run with ``duty_after_trim``.

Deskew line
-----------

The line is a chain of 64 inverters whose code changes only the MOS gate capacitance hung on its nodes, so no switch stands in the clock's path. An input buffer (rx_dsk_head) drives 32 inverter pairs, and an output stage (rx_dsk_last, pfet 3.2 um over an nfet of 1.0 um) drives the clock buffer. The chain's inverters have 0.64 um nfets. Kind A pairs (rx_dsk_pair_a) have pfets of 1.64 and 1.40 um and kind B pairs (rx_dsk_pair_b) the same the other way round, and the two kinds alternate along the chain. A fine unit is an nfet and a pfet of 0.42/0.265 um with their gates on a chain node and their channels on a thermometer line. A coarse line's four units on a node are an nfet and a pfet of 0.42/0.505 um with m = 2, which load the node as much as four fine units when on and about a third less when off, because an off device's overlap and fringe don't shrink with its length. An nMOS unit loads the node when its channel is at VSS and a pMOS unit when its channel is at VDD, and at the other rail neither can invert.

The code is decoded once for the line. dsk[7:4] drives 15 coarse lines and dsk[3:0] 15 fine lines through two 4-bit thermometer decoders of NAND2, NOR2 and inverters (rx_dsk_therm), every output three gates from the bits, so that the bits that rise and those that fall at a change reach each output gate together. In a scratch deck of the line alone at ss with the code stepped from 127 to 128, where every fine line and coarse line 8 switch, the coarse lines 7 and 9, which stay put, moved by less than 3 mV, and fine line 9's nMOS line dipped 50 mV below VSS before it rose. Every line, coarse or fine, has the same driver (rx_dsk_ldrv, 16 minimum inverter pairs), which drives the pMOS units' line and, one inverter later, the nMOS units' line. Coarse group r holds 16 units as four such pairs of devices (rx_dsk_group), one on each node of pair 2r (kind A) and pair 2r - 1 (kind B). Fine unit j (rx_dsk_unit) sits on one node of group j, the inner and outer nodes of the A and B pair in turn. Code 16r + c thus has r groups and c fine units on, and at a carry 15 fine units give way to 16 coarse ones on the same kinds of node. Pairs 0 and 31 carry four off units on each node and no group. The line holds 610 transistors, against 708 in the tapped line.

Bench ``deskew``: all 256 codes under a running 1 GHz clock from the real clock receiver, loaded by the clock buffer's input stage, at most 10 ps a time step, in four runs (codes 0 to 64, 63 to 128, 127 to 192 and 191 to 255), each holding its first code from the start for 7.5 ns, so that every row boundary and its dither lie inside a run with the line's whole insertion after them. The code steps about once every 1.8 ns: each word is read until 0.2 ns past the next change, before any line moves, a word after a change of one fine line is read 1.175 ns past its settling, and the line's energy at code 129 is read over the third cycle in a 4 ns word. Until 1661982 the words were 2 ns long and the runs from codes 0, 64 and 128 ended 2 ns after their boundary, before its edges reached ck_d (Design failures, Row boundaries at the ends of the bench's runs, and Shorter deskew words). At every row boundary it goes from 16m - 1 to 16m four times and back three times in 0.375 ns words, which puts the four rising changes at four phases of the clock. The line's insertion is longer than a word, so an edge leaving ck_d soon after a change has crossed part of the line under the old code. The bench therefore records every chain node and takes each code's rising and falling delay as the sum of the delays of the line's 66 inverters, each read from edges that entered it at least 0.75 ns after the change and left it before the next. In a scratch copy of the bench on an earlier cut of the line (34 pairs), codes 126 to 129 at ss read that way came within 0.6 ps of runs that held each code from the start. The high time at ck_d is the input's high time plus the line's own duty error. ``glitches`` counts the places where the delay from the n-th edge at ck_in to the n-th edge at ck_d jumps by more than a quarter period, which an edge gained or lost at ck_d makes. ``group_weight_min_pct`` and ``group_weight_max_pct`` give each coarse group's weight against 16 mean fine steps of the row below it. At sf, five codes read up to 1.7 ps off runs that held each code from the start at the same time step, which is the simulator's error on single edges (Design failures, Stage sums scattered by the time step). Figures from ``signoff sim signoff/haskew.toml deskew --corner X`` at each corner on the working tree that became e29577f (schematic), on this machine with three benches side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Largest step (ps), row at most 12
     - 7.27
     - 8.33
     - 7.27
     - 8.88
     - 6.84
   * - Smallest step (ps), row at least 0
     - 4.22
     - 4.36
     - 2.98
     - 2.98
     - 4.25
   * - Coarse groups against 16 fine units (%), own rows -3 to +7
     - -0.1 to +2.4
     - -2.4 to +0.9
     - +1.7 to +4.7
     - +1.8 to +4.1
     - -1.1 to +1.5
   * - Range (ps), row at least 500, own row at least 1050 at ff
     - 1356
     - 1754
     - 1101
     - 1403
     - 1422
   * - Insertion at code 0 (ps), own row at most 450 at tt
     - 3490
     - 4496
     - 2769
     - 3901
     - 3376
   * - Narrowest high or low time at ck_d, code changes included (ps), own row at least 175
     - 418
     - 431
     - 431
     - 417
     - 405
   * - Narrowest settled high or low time (ps)
     - 493
     - 496
     - 493
     - 486
     - 484
   * - Own duty error, worst code (ps), own row within 10
     - +2.5
     - -2.6
     - +2.8
     - +5.6
     - -7.0
   * - Largest change of own duty over one UI of codes (ps), own row at most 5
     - 2.73
     - 2.44
     - 3.97
     - 5.34
     - 2.69
   * - Code changes that added or lost an edge, own row 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Energy at code 129 (pJ/bit), own row at most 1.1 at tt
     - 1.076
     - 0.990
     - 1.183
     - 0.943
     - 1.263
   * - CPU seconds
     - 333
     - 327
     - 330
     - 456
     - 447

The line passes the clock at every code and corner with no edge gained or lost, steps forward by 3.0 to 8.9 ps and holds two UIs at ff with 51 ps to spare. Fine steps run from about 4.3 ps at ff to 6.9 ps at ss, and a carry adds 0.6 to 1.8 fine steps, because the coarse groups weigh from 2.4% less to 4.7% more than 16 fine units. The own duty error stays within 7.0 ps, and its change over one UI meets the 5 ps row at every corner but sf, where it reads 5.34 ps with the worst own duty at code 14, in the first row (Design failures, Own duty in the first row). The insertion is 3.5 ns at tt, far over the 450 ps row. The line draws 1.076 pJ/bit at code 129 at tt, under the plan's 1.1 pJ/bit, and 0.94 to 1.26 pJ/bit at the other corners (Design failures, Energy of the line), while the tapped line drew 4.3 to 5.8. The bench cost 327 to 456 CPU s a corner, and the tapped line's bench took 1176 CPU s at tt on this machine (``signoff sim`` at tt on a copy of 1e9e6dd). In 40 ns of the clock receiver and the line at tt with code 128 held, the line at its earlier sizes took 30.2 CPU s against 39.0 for the tapped line (``ngspice -b`` of two scratch decks side by side, ``rusage all``).

With this line the lane bench at tt (``signoff sim signoff/haskew.toml lane --corner tt`` on the working tree that became e29577f, schematic) trained to deskew code 106 and duty code 39, with ``ui_codes`` 94, and compared 254 bits with no error on either path. Its eye at the slicer input was 0.950 UI wide and 1534 mV high, the model's within 0.22% and 0.11%, and ``model_sampling_ui`` read 0.0078. The lane drew 6.66 pJ/bit, 1.059 of it in the deskew line at code 106. The bench took 1091 CPU s: 368 for the model's block decks (323 of them the clock deck), 1 for the training, 85 for the clock-path deck and 636 for the two lane halves. At the line's earlier sizes the same bench on b93d411 trained to code 96, drew 6.94 pJ/bit with 1.345 in the line, read ``model_sampling_ui`` 0.0744 and took 1048 CPU s. On a copy of 1e9e6dd with the tapped line, run at tt in the same hour as that one, it took 1241 CPU s (block decks 326 with the clock deck at 233 and the noise deck at 56, training 41, lane halves 875), drew 10.55 pJ/bit with 4.96 in the line, and read ``model_sampling_ui`` 0.0690. The clock deck is the one deck that costs more with the switched-load line, because its windows settle longer.

Bench ``deskew_short``: the 15 row boundaries alone at tt, codes 15, 16, 31, 32 and so on, each held for one 2 ns word after the first, read as in the full bench, for the planted fault ``deskew_wrong_line``. Its smallest step is 5.37 ps and its largest 7.13 ps, with no glitch, at 48 CPU s (``signoff sim`` at tt on the working tree that became e29577f). Under the fault (four units of group 5 on group 6's line, ``signoff sim`` at tt on a patched copy of that tree) the smallest step is -14.71 ps and the largest 28.92 ps, at 41 CPU s, so its own row ``deskew_boundary_steps_tt`` fails.

Slicers and reference
---------------------

Slicer offset over 12 fixed-seed mismatch samples at every corner (bench ``slicer``, row ``slicer_offset``, mean plus and minus three sigma within 30 mV): worst 16.7 mV at ff. Decision time for 10 mV past the offset is 192 ps at tt and 254 ps at ss at mid-rail, and 348 ps at ss with the input at 0.75 V. Kickback on the 2 pF reference is about 5 mV peak to peak. The ladder draws 10.1 uA at tt, with taps 40.0 mV apart. One microsecond after a tap change vref is within 0.3 mV of its level at tt, ss, ff and fs and within 0.81 mV at sf (bench ``rx_ladder``, ``signoff sim`` at each corner on commit 3d1b3fe).

Deserialiser
------------

The deserialiser turns the two slicers' 1 Gb/s outputs into 8-bit words at 250 MHz with the earliest bit at q0 and the rising slicer's bits on the even places. The rising slicer's output is first retimed on ckb_s, half a period after it settles, and the falling slicer's output passes two inverters, so both streams change just after a ckb_s edge. One divider of ck_s (c5) then takes both streams into 1:2 stages on c5 and its inverse, half a period after they change, and a second divider (c25) takes the pairs into the 2:4 stages. Because the divider flop and the retiming flop are alike, their delays track over corners and every capture stays near the middle of its window. Each sampling clock carries one flop input, 1.4 fF of charge on a rising edge at tt. The words change just after wck falls and are taken by the logic on its rising edge.

Bench ``rx_capture`` measures the setup and hold margin of every capture from the slicer outputs to the word outputs over a PRBS7 stream at a 5 ps step with ngspice's default tolerance: every flop of the deserialiser against its own clock pin, the dividers' own feedback among them, and q[7:0] against the wck rising edge. The margin of a capture is the time from the last change of its input (a crossing of half the supply at the cell's pin) to its clock's rising edge, and from that edge to the next change. The clock comes from a source with 100 ps ramps through 500 ohm into the deskew line's output stage and the drawn buffer's extraction at corrector code 0, whose duty the deck takes out at the source so that ckb_s rises half a period after ck_s, as in the trained lane. The data come from 50 ohm with 120 ps ramps into the pad's and the wire's 220 fF, centred on the sampling edges, 140 bits swinging 1.25 V about the reference (the smallest eye of the lane over the corners, where the slicers decide slowest) and 140 bits swinging 1.54 V (the largest, where they decide fastest). An ideal mid-rail reference behind the ladder's 2 pF stands in for the ladder. The deck also compares 256 of the bits in the words with those sent. The own row ``rx_capture_margin`` holds the smallest margin to at least 150 ps at every corner.

Figures from ``signoff sim signoff/haskew.toml rx_capture --corner X`` on a0581a4 (schematic, the clock buffer extracted), on a shared machine. Every run compared 256 bits with no error. The fresh-clone CI run on b42621d read the same margins (268.6, 277.5, 201.8, 292.6 and 263.5 ps) in 141 to 158 CPU s a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest margin (ps)
     - Worst capture
     - Smallest margin of a data capture (ps)
     - CPU s
   * - tt
     - 268.6
     - divider c5, hold of its own feedback
     - 340.7
     - 168
   * - ss
     - 277.5
     - rising slicer's retiming flop, setup
     - 277.5
     - 163
   * - ff
     - 201.8
     - divider c5, hold of its own feedback
     - 381.4
     - 164
   * - sf
     - 292.6
     - divider c5, hold of its own feedback
     - 318.1
     - 159
   * - fs
     - 263.5
     - divider c5, hold of its own feedback
     - 341.0
     - 170

At ss_cold the rising slicer's output changes 187 to 266 ps after ck_s rises, the retimed stream 289 to 309 ps after ckb_s rises and c5 327 to 329 ps after ck_s rises, and at ff the same three are 102 to 110, 158 to 159 and 182 ps. The figures at the crossings are under Crossed corners. Bench ``rx_deser_order`` (ideal 30 ps clocks, the ladder, five words) reads 0 word errors at every corner and 0.435 pJ/bit at tt for the ladder, slicers and deserialiser, against 0.438 for the earlier deserialiser (``signoff sim`` at each corner on a0581a4).

Channel and pads
----------------

The channel model loses 3.0 dB at 1 GHz between 50-ohm ends (victim 3.002 dB, clock line 2.996 dB) with 60 ps of group delay. NEXT is -34.2 dB and FEXT -39.4 dB at 1 GHz for one neighbour. Its pulse response agrees with the inverse FFT of its S21 within 0.38% of the peak. These come from ``tests/test_channel.py``. The pad measures 195 fF at 0.9 V at tt (bench ``channel_pad``).

Lane
----

The lane bench in the fresh-clone CI run on a50fd9c, with the switched-load deskew line at its present sizes, the drawn clock buffer simulated from its extraction and the lane run as two halves of 408 bit times in all. Every corner compared 254 bits with no error on either path, at lane 0's codes after training on that corner's own model. A duty code above 31 is negative, its size in the low five bits (39 is -7). The sampling offsets are each slicer's sampling instant less its eye centre, from the lane's clock path at a 2 ps step and its eye at the slicer input, and from the model's link table at the same codes. The CI run on 6f3766b, with the line's earlier sizes, gave the same pass at every corner, with a worst eye of 0.8954 UI and 1246 mV at fs and 6.936 pJ/bit at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - ss
     - sf
     - fs
   * - deskew code, duty code
     - 106, 39
     - 132, 34
     - 109, 35
     - 80, 51
     - 131, 12
   * - errors, rising and falling slicer
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - eye width at the slicer input, UI
     - 0.9495
     - 0.9389
     - 0.9241
     - 0.9383
     - 0.8953
   * - eye height, mV
     - 1534
     - 1718
     - 1313
     - 1452
     - 1245
   * - model eye width and height error, %
     - 0.22, 0.11
     - 0.19, 0.07
     - 0.21, 0.36
     - 0.78, 0.62
     - 0.23, 0.76
   * - rising slicer's sampling offset, lane and model, UI
     - 0.0037, 0.0034
     - 0.0015, -0.0008
     - -0.0072, 0.0035
     - -0.0098, -0.0075
     - 0.0001, -0.0011
   * - falling slicer's sampling offset, lane and model, UI
     - -0.0142, -0.0064
     - -0.0075, -0.0033
     - 0.0013, 0.0016
     - -0.0035, -0.0056
     - -0.0122, -0.0031
   * - ``model_sampling``, the worse slicer's difference, UI
     - 0.0078
     - 0.0042
     - 0.0108
     - 0.0023
     - 0.0092
   * - sampling-clock duty after trim, UI
     - -0.0037
     - 0.0040
     - 0.0026
     - 0.0080
     - 0.0052
   * - random jitter in the training's bathtub, ps
     - 1.66
     - 1.16
     - 2.57
     - 1.72
     - 1.65
   * - energy, pJ/bit
     - 6.655
     - 7.437
     - 6.122
     - 6.737
     - 6.809
   * - CPU s, lane halves and whole bench
     - 726, 1357
     - 968, 1705
     - 702, 1320
     - 731, 1380
     - 697, 1323

Earlier, the lane bench in the CI run on 3ce2574 (``.ci/run`` in a fresh clone, every bench sharing the 8 cores), with the tapped deskew line and the drawn clock buffer simulated from its extraction, the clock lane as its mux, the neighbours launched at the victim's own pad edge and the lane run as two halves of 408 bit times in all. Every corner compared 254 bits with no error on either path. The codes are lane 0's after training on that corner's model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Deskew code
     - 104
     - 129
     - 122
     - 119
     - 119
   * - Duty code (steps)
     - 41 (-9)
     - 37 (-5)
     - 35 (-3)
     - 55 (-23)
     - 10 (+10)
   * - Eye width (UI)
     - 0.9502
     - 0.9232
     - 0.9405
     - 0.9400
     - 0.8959
   * - Eye height (mV)
     - 1534.8
     - 1322.0
     - 1718.8
     - 1450.2
     - 1247.6
   * - Model width error (%)
     - 2.87
     - 5.18
     - 1.19
     - 1.66
     - 3.54
   * - Model height error (%)
     - 0.54
     - 1.34
     - 0.10
     - 0.89
     - 0.27
   * - Sampling clock duty after trim (UI)
     - -0.0064
     - -0.0024
     - +0.0090
     - -0.0068
     - +0.0075
   * - Rising slicer's offset from its eye centre, lane / model (UI)
     - 0.053 / -0.009
     - 0.098 / -0.002
     - 0.059 / -0.013
     - 0.058 / 0.006
     - 0.083 / -0.010
   * - Falling slicer's offset from its eye centre, lane / model (UI)
     - 0.056 / -0.013
     - 0.102 / 0.003
     - 0.060 / -0.004
     - 0.060 / 0.004
     - 0.103 / -0.009
   * - model_sampling (UI), row at most 0.05
     - 0.069
     - 0.100
     - 0.072
     - 0.055
     - 0.112
   * - Energy (pJ/bit), row at tt at most 25
     - 10.554
     - 9.763
     - 11.610
     - 10.109
     - 11.348
   * - CPU seconds, whole bench
     - 2282
     - 2127
     - 3168
     - 2389
     - 2173

The earlier runs below had the schematic buffer and one lane transient of 304 bits.

With the interpolating deskew line the lane bench runs at every corner (``signoff sim signoff/haskew.toml lane --corner X`` on the working tree, each corner in its own run folder, 17 simulations sharing the 8 cores; the ss run had the line's output pfet at 3.2 um, the others at 4.2 um as in the product). The codes are lane 0's after training on that corner's model.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Deskew code
     - 99
     - 133
     - 96
     - 131
     - 105
   * - Duty code
     - 40
     - 33
     - 35
     - 54
     - 13
   * - One UI in deskew codes (``ui_codes``)
     - 63
     - 49
     - 78
     - 58
     - 64
   * - Errors, rising and falling path, 127 bits each
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Eye width at vref (UI), row at least 0.55
     - 0.914
     - 0.909
     - 0.939
     - 0.907
     - 0.863
   * - Eye height about vref (mV), row at least 200
     - 1609
     - 1428
     - 1726
     - 1516
     - 1330
   * - Model width error (%), row at most 20
     - 6.76
     - 6.59
     - 1.54
     - 5.25
     - 7.39
   * - Model height error (%), row at most 20
     - 6.51
     - 7.92
     - 2.85
     - 6.21
     - 8.50
   * - Sampling clock duty after trim (UI)
     - -0.0239
     - -0.0192
     - -0.0085
     - +0.0006
     - +0.0064
   * - Energy (pJ/bit), row at most 25
     - 10.38
     - 9.60
     - 11.42
     - 9.95
     - 11.15
   * - of it the deskew line (pJ/bit)
     - 4.96
     - 4.61
     - 5.37
     - 4.26
     - 5.83
   * - CPU seconds, 304 bits simulated
     - 988
     - 786
     - 1206
     - 977
     - 894

The figures below, down to the CPU time, come from the same bench with the first deskew line, which the bench could not train at ss.

Lane bench (``signoff sim signoff/haskew.toml lane --corner X`` on commit 5b9bc5f, each corner in a copy of the tree). The bench first trains on the model. It runs the model's block decks at the corner, builds the link table and runs one training of all 16 lanes in the logic's Verilator testbench (register defaults, seed 1). Lane 0's codes are then applied to the transistor lane, which simulates 304 bits of PRBS7 at 2 Gb/s, 24 of lead-in, 254 compared and the flush, with both neighbours switching. Eye and error figures are from the schematic, and the model eye is the model's estimate on the same pattern. The duty code's sign bit is dcc5, so code 36 is four steps negative.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ff
     - sf
     - fs
   * - Deskew code
     - 117
     - 150
     - 157
     - 137
   * - Duty code (steps)
     - 36 (-4)
     - 1 (+1)
     - 51 (-19)
     - 14 (+14)
   * - Duty trim in the model's corrector table (ps)
     - -18.0
     - +4.3
     - -88.8
     - +56.0
   * - One UI in deskew codes (``ui_codes``)
     - 94
     - 160
     - 83
     - 105
   * - Rising eye edges (codes)
     - 73 to 161
     - 77 to 223
     - 118 to 195
     - 91 to 184
   * - Falling eye edges (codes)
     - 73 to 162
     - 76 to 223
     - 119 to 196
     - 90 to 183
   * - Errors, rising and falling path, 127 bits each
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Eye width at vref (UI), row at least 0.55
     - 0.914
     - 0.939
     - 0.906
     - 0.863
   * - Eye height about vref (mV), row at least 200
     - 1606
     - 1728
     - 1513
     - 1332
   * - Model eye width (UI)
     - 0.976
     - 0.955
     - 0.955
     - 0.927
   * - Model eye height (mV)
     - 1505
     - 1674
     - 1423
     - 1218
   * - Model width error (%), row at most 20
     - 6.75
     - 1.73
     - 5.44
     - 7.44
   * - Model height error (%), row at most 20
     - 6.34
     - 3.11
     - 5.97
     - 8.57
   * - vref (mV)
     - 894.0
     - 933.8
     - 850.8
     - 942.3
   * - Sampling clock duty after trim (UI)
     - -0.0162
     - +0.0001
     - +0.0211
     - -0.0157
   * - Clock-based duty on the data at the slicer input (UI)
     - +0.0095
     - +0.0163
     - +0.0254
     - -0.0107
   * - Energy (pJ/bit), row at most 25 at tt
     - 6.486
     - 7.188
     - 6.744
     - 6.634
   * - CPU seconds, block runs and link table
     - 161
     - 202
     - 115
     - 104
   * - CPU seconds, Verilator build and training
     - 30
     - 30
     - 29
     - 25
   * - CPU seconds, transistor lane
     - 478
     - 610
     - 463
     - 436
   * - CPU seconds in all
     - 669
     - 842
     - 607
     - 564

The CPU seconds depend on the load on the machine, which ran two of these benches and other jobs at once. The plan allows 14 CPU minutes (840 s) a corner, 3 of them for the block runs.

Energy at tt by supply group over one whole PRBS7 repetition, in pJ/bit: serialiser, dividers and mux 0.934; pre-driver and driver 3.196; 1/16 of the clock lane's transmit side and tx_clkdiv 0.484; 1/16 of the clock pads and receiver 0.031; deskew line 1.076; clock buffer 0.320; slicers and deserialiser 0.435; ladder 0.009. Total 6.49 pJ/bit against the limit of 25.

The sampling clock's duty after trim is the lane's own, measured from ck_s and ckb_s in the transistor run. Before the model's duty was corrected for the clock run's bench source, the same bench on commit 7e2050e trimmed to -0.034 UI at tt, -0.039 at ff, +0.021 at sf and -0.073 at fs (see Design failures, Duty trimmed against a bench clock). The duty corrector's own row is judged by the ``rxclk`` bench, not here.

At ss the lane bench runs no lane. On commit 21d7ab0 it stopped in the model's clock run, where ck_s has no edge at deskew code 176 (from 98.8 to 100.9 ns), so there is no link table to train on.

The fresh-clone CI run on b42621d, after the deserialiser was retimed and the lane's sources made behavioural, with the same line and buffer. Every corner compared 254 bits with no error on either path, at lane 0's codes after training on that corner's own model. A duty code above 31 is negative.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - deskew and duty codes
     - 106, 40
     - 108, 36
     - 131, 35
     - 79, 53
     - 132, 11
   * - eye width (UI) and height (mV)
     - 0.9468, 1532.1
     - 0.9276, 1308.4
     - 0.9295, 1728.4
     - 0.9388, 1460.3
     - 0.8902, 1238.7
   * - energy (pJ/bit)
     - 6.636
     - 6.104
     - 7.417
     - 6.727
     - 6.784
   * - ``model_sampling`` (UI)
     - 0.0063
     - 0.0095
     - 0.0054
     - 0.0021
     - 0.0114
   * - ``centre_drift`` (UI), model bench
     - 0.0385
     - 0.0492
     - 0.0338
     - 0.0475
     - 0.0328
   * - lane time points, CPU s of the lane run and of the bench
     - 8377, 289, 523
     - 8057, 265, 491
     - 8842, 369, 601
     - 8567, 311, 543
     - 8337, 249, 470

The sampling point holds within 0.05 UI of the eye centre (``centre_drift`` above) while the receiving die's supply drifts by up to 5 mV/ms and the temperature by up to 1 C/ms at the default ``recentre_period``, the rates of the model bench's drift sweeps. The receive clock path follows the receiving die's supply with nothing in the data path to match it, so faster supply drift can move the eye out of a window's reach, and the lane then reports ``no_eye`` and stays in its fail state until it is trained again.

Crossed corners
---------------

The five locked corners tie process, supplies, temperature and passives together, so some combinations that the specification's ranges allow are held by none of them. ``signoff/crossed.toml`` includes ``signoff/haskew.toml`` whole and adds four crossings as corners of its own, which reads every row with its own limits there. It is run by hand (``make -k -j2 crossed``, one ``signoff sim signoff/crossed.toml BENCH --corner X -j 1`` for each block bench and crossing, logs in ``build/crossed``), never by CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Receiver supply
     - Transmitter supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.71 V
     - 1.71 V
     - -20 C
     - high
   * - ff_hot_1v71
     - ff
     - 1.71 V
     - 1.71 V
     - 105 C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - 1.89 V
     - -20 C
     - high
   * - ss_passives_low
     - ss
     - 1.71 V
     - 1.71 V
     - 105 C
     - low

Every block bench ran once at each crossing, on the schematic, with the benches and cells of commit 3b0eaa6. The lane and the model were not run at the crossings, the deskew line was run there later on its own (below), and the channel model holds no kit device, so no crossing bears on it. rxclk ran its five input duty errors, its 10 mismatch samples at -0.1 and +0.1 UI, and its row with the supplies exchanged, which at a crossing puts the transmitter at 1.71 and 1.89 V. The last column gives the locked corners for comparison, from the tables above or from ``signoff sim`` at each locked corner on commit 3b0eaa6 where it says so.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff_hot_1v71
     - ff_passives_high
     - ss_passives_low
     - Locked corners
   * - ``txdrv`` pull-up (ohm), row 40 to 60
     - 56.0
     - 45.2
     - 52.8
     - 47.1
     - 42.2 to 58.2
   * - ``txdrv`` pull-down (ohm), row 40 to 60
     - 54.8
     - 45.9
     - 53.8
     - 45.7
     - 41.3 to 58.9
   * - ``tx_mux`` duty error following the clock phase (ps)
     - -0.1
     - +1.7
     - +6.3
     - -4.7
     - -6.6 to +10.2 (signoff sim)
   * - ``tx_mux`` duty error following the edge direction (ps)
     - +9.6
     - +8.9
     - +1.0
     - +20.5
     - -6.0 to +25.8 (signoff sim)
   * - ``tx_seq`` errors over 64 bits
     - 0
     - 0
     - 0
     - 0
     - not run here
   * - ``tx_seq`` delay to the far end of the line (ps)
     - 648
     - 516
     - 435
     - 641
     - not run here
   * - ``tx_energy`` serialiser, dividers and mux (pJ/bit)
     - 0.67
     - 0.74
     - 0.85
     - 0.71
     - 0.77 at tt
   * - ``tx_energy`` pre-driver, driver and line (pJ/bit)
     - 1.94
     - 2.21
     - 2.51
     - 2.14
     - 2.28 at tt
   * - ``channel_pad`` pad capacitance at mid-rail (fF)
     - 220.1
     - 171.5
     - 217.4
     - 173.9
     - 170.9 to 220.4 (signoff sim)
   * - ``rxclk_threshold`` offset from mid-rail (mV), row within 150
     - -72.1
     - +34.0
     - -47.5
     - +2.1
     - -118 to +62
   * - ``rx_ladder`` steps (mV)
     - 37.89 to 38.11
     - 38.00
     - 42.00
     - 37.99 to 38.01
     - 37.99 to 42.00 (signoff sim)
   * - ``rx_ladder`` distance still to go 1 us after a tap change (mV)
     - 7.20
     - 0.005
     - 0.03
     - 0.20
     - 0.005 to 0.81 (signoff sim)
   * - ``rx_ladder`` current (uA)
     - 8.9
     - 10.8
     - 9.2
     - 11.2
     - 8.4 to 12.2 (signoff sim)
   * - ``slicer`` offset, mean less and plus three sigma over 12 samples (mV), row within 30
     - -15.8, +7.4
     - -16.6, +13.4
     - -12.0, +16.7
     - -16.6, +8.8
     - 16.7 worst (ff)
   * - ``slicer`` decision time 10 mV past the offset, over the samples (ps)
     - 278 to 292
     - 180 to 185
     - 139 to 143
     - 251 to 258
     - 192 at tt, 254 at ss
   * - ``rx_deser_order`` word errors over 5 words
     - 0
     - 0
     - 0
     - 0
     - not run here
   * - ``rx_deser_order`` kickback on vref (mV peak to peak)
     - 2.5
     - 4.4
     - 4.3
     - 3.9
     - not run here
   * - ``rxclk`` duty after trim, worst of five inputs (UI), row at most 0.03
     - 0.0059
     - 0.0013
     - 0.0052
     - 0.0036
     - 0.0053 worst (ss)
   * - ``rxclk`` duty after trim over 10 mismatch samples at -0.1 and +0.1 UI (UI), row at most 0.03
     - **0.0425** (sample 8)
     - 0.0050
     - 0.0058
     - **0.0490** (sample 8)
     - 0.0060 at tt; 0.0306 at ss and 0.0197 at sf (signoff sim)
   * - ``rxclk`` corrector range, smaller direction (ps), row at least 75
     - 133.7
     - 110.1
     - 140.1
     - 113.6
     - 110.7 to 141.9
   * - ``rxclk`` largest corrector step (ps), row at most 10
     - 6.33
     - 4.27
     - 5.31
     - 4.77
     - 4.22 to 7.04
   * - ``rxclk`` duty after trim with the transmitter at 1.71 and 1.89 V (UI), row at most 0.03
     - 0.0042
     - 0.0041
     - 0.0051
     - 0.0036
     - 0.0040 worst (fs)

Every row holds at every crossing but one. Mismatch sample 8 of the rxclk bench, with +0.1 UI at the input, leaves 0.0425 UI after trim at ss_cold and 0.0490 UI at ss_passives_low, because its untrimmed duty of +0.21 to +0.22 UI lies past what its corrector can take out. The same sample misses the row at the locked ss corner too (0.0306 UI), which CI does not see, because sign-off holds the mismatch row at tt alone. Every other trim at the crossings leaves at most 0.0071 UI. Design failures (Corrector out of range under mismatch at ss) splits that sample's duty between the stages, and the row stays on the pending list for the crossings. The ladder bench read its taps before they had settled at ss_cold. It now holds each code for 8 us (Design failures, Ladder read before it settled), and every ladder figure here comes from that bench.

The mismatch row was run again at all four crossings on the split corrector and its extraction (``signoff sim signoff/crossed.toml rxclk --corner X --at dcd_in_ui=-0.1,0.1 --samples 10 -j 2`` on a9f9f41, two crossings at a time). Every one of the 20 trims at each crossing met the row, the worst leaving 0.0066 UI at ss_cold (sample 2, +0.1 UI), 0.0050 at ff_hot_1v71 (sample 9, +0.1 UI), 0.0062 at ff_passives_high (sample 2, +0.1 UI) and 0.0047 at ss_passives_low (sample 8, +0.1 UI). The same runs trimmed the two unmismatched inputs to within 0.0065, 0.0011, 0.0025 and 0.0042 UI. The row is no longer pending for the crossings.

The switched-load deskew line was run at the four crossings at its present sizes (``signoff sim signoff/crossed.toml deskew --corner X`` on a50fd9c, schematic, by hand, the four side by side). The line holds no passive device, so ff_passives_high and ss_passives_low give the locked ff and ss corners' figures exactly, and only ss_cold (ss, 1.71 V, -20 C) and ff_hot_1v71 (ff, 1.71 V, 105 C) are new. The locked corners' figures and CPU seconds come from the CI run on a50fd9c, with the machine full.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_1v71
     - locked ss
     - locked ff
   * - largest step, ps
     - 8.93
     - 7.18
     - 8.33
     - 7.27
   * - smallest step, ps
     - 3.12
     - 4.10
     - 4.36
     - 2.98
   * - range, ps
     - 1591
     - 1322
     - 1754
     - 1101
   * - narrowest high or low time at ck_d, ps
     - 446
     - 428
     - 431
     - 431
   * - edges gained or lost
     - 0
     - 0
     - 0
     - 0
   * - lightest and heaviest coarse group, %
     - -3.19, +2.56
     - +0.68, +2.63
     - -2.39, +0.95
     - +1.72, +4.66
   * - own duty, largest, ps
     - 5.17
     - 6.47
     - 2.64
     - 2.76
   * - own duty change over one UI of codes, ps
     - 4.78
     - 3.18
     - 2.44
     - 3.97
   * - insertion at code 0, ps
     - 4563
     - 3240
     - 4496
     - 2769
   * - energy at code 129, pJ/bit
     - 0.949
     - 1.025
     - 0.990
     - 1.183
   * - CPU s
     - 320
     - 321
     - 539
     - 575

The specification's three deskew rows and the line's own step, pulse, glitch and duty rows hold at both new crossings. At ss_cold the lightest coarse group weighs 3.19% less than 16 fine units of the row below it, against the own row's -3%, though its carry still steps forward by 3.12 ps, and that case stays on the pending list for the crossings. The insertion row is budgeted at tt and misses there too. The line at its earlier sizes (the same runs on 6f3766b) held every row at both new crossings but the own duty change at ss_cold (5.89 ps), with groups from -1.30% to +3.33%.

The receive path's capture deck and the whole lane were run at the four crossings by ``make -k -j4 crossed CROSSED_BENCHES="rx_capture lane"`` in a fresh clone of 70db276 (schematic, the clock buffer extracted, logs in ``build/crossed``), after the deserialiser was retimed (Deserialiser, above). The lane trained on each crossing's own model and compared 254 bits, 127 on each slicer path, at the bench's 20 ps step. On cc359ce, before the retiming, the lane at ss_cold lost 2 of 127 rising-path bits at the bench's step and 36 at a 5 ps step with the default tolerance. The same lane deck of ss_cold at a 5 ps step with the default tolerance, run by hand on a0581a4 (the retimed deserialiser with the earlier lane sources, codes 93 and 46), compared 254 bits with no error on either path in 1071 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_1v71
     - ff_passives_high
     - ss_passives_low
   * - ``rx_capture`` smallest margin (ps), own row at least 150
     - 233.7 (rising retiming flop, setup)
     - 237.0 (divider c5, hold)
     - 201.8 (divider c5, hold)
     - 278.1 (rising retiming flop, setup)
   * - ``rx_capture`` smallest margin of a data capture (ps)
     - 233.7
     - 346.6
     - 381.5
     - 278.1
   * - ``rx_capture`` bits compared, errors
     - 256, 0
     - 256, 0
     - 256, 0
     - 256, 0
   * - lane deskew and duty codes
     - 93, 46
     - 83, 2
     - 119, 36
     - 117, 36
   * - lane errors, rising and falling path
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - lane eye width (UI) and height (mV)
     - 0.9106, 1362.1
     - 0.9266, 1509.2
     - 0.9415, 1533.0
     - 0.9348, 1466.8
   * - lane energy (pJ/bit)
     - 5.735
     - 6.293
     - 7.343
     - 6.149
   * - ``model_sampling`` (UI)
     - 0.0085
     - 0.0065
     - 0.0066
     - 0.0105
   * - CPU s, ``rx_capture`` and lane bench
     - 146, 531
     - 148, 550
     - 144, 668
     - 132, 521

Lane time step
--------------

The lane deck runs at a 20 ps step with reltol 3e-3, which holds its CPU time. At that step the clock pad and the slicer input keep their timing within a few picoseconds, but the sampling clocks, about 70 inverters after the pad, come late. The table compares the first 30 ns of the lane deck at fixed codes with the same deck at a 2 ps step and ngspice's default reltol, over every crossing from 10 to 30 ns (``signoff sim signoff/haskew.toml lane_step --corner X``, bench ``lane_step`` of commit 57bb888, on the schematic with the drawn buffer's extraction). The codes are lane 0's in the CI run on 3ce2574, deskew 104 and duty 41 at tt, 129 and 37 at ss. Each cell gives the mean and the largest difference in ps, positive where the coarser run crosses later. The CPU seconds are each ngspice run's own, with two runs at once, on a machine where the model's clock deck took about 2.5 times its CPU time in the CI run on e0348ab.

.. list-table::
   :header-rows: 1

   * - Corner, step, reltol
     - CPU s
     - ck_pad
     - rx_in
     - ck_s
     - ckb_s
   * - tt, 20 ps, 3e-3
     - 130
     - +3.2, +4.2
     - +2.8, +4.0
     - +27.0, +30.5
     - +27.5, +30.3
   * - tt, 10 ps, 3e-3
     - 183
     - +0.9, +1.1
     - +0.8, +1.1
     - +7.5, +7.7
     - +7.6, +8.1
   * - tt, 5 ps, 3e-3
     - 264
     - +0.1, +0.2
     - +0.1, +0.1
     - +1.7, +2.2
     - +1.7, +2.2
   * - tt, 2 ps, default
     - 592
     - reference
     - reference
     - reference
     - reference
   * - ss, 20 ps, 3e-3
     - 90
     - +2.1, +3.1
     - +2.2, +3.7
     - +26.8, +34.5
     - +26.8, +34.4
   * - ss, 10 ps, 3e-3
     - 126
     - +0.4, +0.6
     - +0.4, +0.7
     - +8.2, +9.8
     - +8.2, +9.9
   * - ss, 5 ps, 3e-3
     - 229
     - -0.1, -0.4
     - -0.1, -0.3
     - +1.7, +2.6
     - +1.7, +2.7
   * - ss, 2 ps, default
     - 443
     - reference
     - reference
     - reference
     - reference

A 5 ps step would put the whole lane's sampling clocks within 2.7 ps, at 2.0 (tt) and 2.6 (ss) times the CPU time of the 20 ps step in these slices. Instead the lane bench takes each slicer's sampling offset in two parts. ck_s and ckb_s less the clock pad come from the lane's own clock path, cut from its netlist by ``haskew.lane.cut_subckt``: the forwarded clock's mux and driver, both pads and the clock channel, the clock receiver with the spine, the deskew line and the clock buffer at the trained codes, both slicers and the deserialiser's clock input. It runs for 11 ns and reads the rising edges from 7 to 11 ns. With the switched-load line it runs for 15 ns and reads from 11 ns on, because at ss the line's first edge reaches ck_s only 7.5 ns after the start and comes 15 ps early (CI run on e18ef68, where the 7 ns start failed the ss lane). It now runs for 12 ns and reads from 10 ns on: at ss and deskew code 255 the first ck_s rise comes at 8.45 ns, 15 ps off, the second 0.8 ps off and the later ones within 0.1 ps, and the window from 10 to 12 ns gives the delays of the window from 11 to 15 ns within 0.04 ps there and within 0.2 ps at tt (scratch runs against a 1 ps step on 114dde4). The pad less each slicer's eye centre comes from the lane at its own step, where the pad and the slicer input move together (their mean shifts at 20 ps differ by 0.4 ps at tt and 0.2 ps at ss). With the full lane at 2 ps, the cut deck gives ck_s and ckb_s 741.33 and 236.85 ps after a pad rise (modulo the 1 ns period) at tt, against 741.45 and 236.94 ps in the lane, so the parts of the lane left out of the cut do not move the sampling clocks.

The cut deck at each setting against a 1 ps step with the default reltol (``signoff sim signoff/haskew.toml clock_step --corner X``, bench ``clock_step`` of commit 57bb888). ck_s and ckb_s less the clock pad, in ps, modulo one period. The tt runs were 14 ns long and read the rising edges from 8 to 14 ns, which gives the same delays within 0.02 ps as the bench's 7 to 11 ns. The ss runs are the bench's own 11 ns.

.. list-table::
   :header-rows: 1

   * - Corner, step, reltol
     - CPU s
     - ck_s less pad (error)
     - ckb_s less pad (error)
   * - tt, 20 ps, 3e-3
     - 32.1
     - 767.77 (+26.83)
     - 262.94 (+25.99)
   * - tt, 5 ps, 3e-3
     - 64.4
     - 743.46 (+2.53)
     - 238.15 (+1.19)
   * - tt, 2 ps, 3e-3
     - 126.6
     - 740.57 (-0.37)
     - 236.60 (-0.36)
   * - tt, 2 ps, default
     - 126.5
     - 741.33 (+0.40)
     - 236.85 (-0.11)
   * - tt, 1 ps, default
     - 199.2
     - 740.94
     - 236.96
   * - ss, 20 ps, 3e-3
     - 15.3
     - 774.34 (+23.46)
     - 276.44 (+24.90)
   * - ss, 5 ps, 3e-3
     - 34.5
     - 753.51 (+2.62)
     - 252.63 (+1.09)
   * - ss, 2 ps, 3e-3
     - 67.1
     - 750.81 (-0.08)
     - 251.76 (+0.23)
   * - ss, 2 ps, default
     - 71.4
     - 750.68 (-0.20)
     - 251.20 (-0.33)
   * - ss, 1 ps, default
     - 151.5
     - 750.88
     - 251.54

The bench runs the cut deck at 2 ps with the default reltol, within 0.4 ps of the 1 ps step at both corners. 5 ps with reltol 3e-3 leaves up to 2.6 ps, over the 2 ps that the lane's reference allows. At fs (the same bench on 3b4ab7b, codes 119 and 10) 2 ps with the default reltol came within 0.57 ps of 1 ps in 93 CPU s (1 ps took 180), 5 ps with reltol 3e-3 within 2.5 ps, and 20 ps put ck_s and ckb_s 29.2 and 35.7 ps late.

The lane bench at tt and ss (``signoff sim signoff/haskew.toml lane --corner X`` on 57bb888 at tt and a596c26 at ss, whose lane code differs only in comments, on the schematic with the drawn buffer's extraction) trained to the same codes as the table above and read these offsets from each slicer's eye centre, rising slicer (ck_s) and falling slicer (ckb_s). The cut deck took 72 CPU s of the bench's 995 at tt (block decks 283, training 1, lane halves 639) and 85 of 1150 at ss (block decks 320, training 2, lane halves 743).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, rising
     - tt, falling
     - ss, rising
     - ss, falling
   * - Sampling clock less pad, cut deck (ps)
     - 741.32
     - 236.85
     - 750.68
     - 251.20
   * - Pad less eye centre, lane (ps)
     - 242.75
     - -252.40
     - 239.44
     - -257.54
   * - Slicer's own sampling delay, model's slicer deck (ps)
     - 18.56
     - 18.56
     - 34.61
     - 34.61
   * - Offset from the eye centre, in two parts (UI)
     - +0.0053
     - +0.0060
     - +0.0494
     - +0.0566
   * - Offset from the lane's own sampling clocks at 20 ps (UI)
     - +0.0527
     - +0.0564
     - +0.0979
     - +0.1022
   * - Offset that the model's link table predicts (UI)
     - -0.0088
     - -0.0126
     - -0.0016
     - +0.0025

The worse slicer's difference, ``model_sampling``, is 0.0186 UI at tt and 0.0541 UI at ss, against 0.069 and 0.100 UI in the CI run on 3ce2574 (Lane, above), which took the lane's own sampling clocks. At ss the lane samples 0.049 and 0.057 UI late of its eye centres, where the model predicts them within 0.003 UI, so the row stays open there. The clock part is within 0.4 ps of a 1 ps step, and the pad and the slicer input move together within 0.2 ps at ss, so the lane's time step no longer accounts for what is left there. At fs (the same bench on 3b4ab7b, codes 119 and 10) the two parts gave +0.0285 and +0.0421 UI (ck_s and ckb_s 751.96 and 252.52 ps after the pad, the pad 243.77 and -250.00 ps from the eye centres, 18.51 ps of slicer delay) against +0.0828 and +0.1031 UI from the lane's own clocks and -0.0104 and -0.0085 UI in the model, so ``model_sampling`` read 0.0506 UI against 0.112 in the CI run on 3ce2574. The bench took 1430 CPU s there, 117 of them in the cut deck.

Simulation cost
---------------

This record of the benches' CPU time and of the experiments that cut it was kept in the README until the CI run on 3ce2574, whose figures the README now gives. Each figure names its run.

The fresh-clone CI run on bd81a69 took 21.0 minutes of wall time (1257 s): 1095 s for the spec check, whose benches printed about 8,500 CPU s, and 127 s for the planted faults, on a day when the reference deck took 809.2 CPU s. The lane bench printed 727 to 928 CPU s a corner (block decks 216 to 245, of which the clock deck 120 to 135 and the line deck 55 to 60; the clock path deck 80 to 95; the lane of 303 bit times 430 to 587), the model bench 280 to 339 (clock deck 78 to 99, line deck 45 to 56, drift deck 61 to 132), the model bench under the buffer fault 278, the deskew bench 269 to 315, deskew_short 32 and 33, logic 40.7 and 49.6, and the 64 rxclk runs 1470 s in all. The README gives the CI run on b42621d that followed, after the deserialiser was retimed and the lane, deskew and rxclk benches were cut.

The CI run on f49973b (fresh clone, empty HOME, 8 cores, nothing else running) took 25.9 minutes: 1334 s for the spec check and 201 s for the planted faults, on a day when the reference deck took 845.5 CPU s. The lane bench printed 814 to 999 CPU s a corner (block decks 303 to 317, of which the clock deck 181 to 188 and the line deck 90 to 92; the clock path deck 79 to 87; the lane of 323 bit times 427 to 594), the model bench 440 to 575 (the drift deck 126 to 245), the model bench under the buffer fault 348, the deskew bench 348 to 376, deskew_short 41 and logic 36.9, and the 64 rxclk runs summed 1419 s of wall time. The README gives the CI run on bd81a69 that followed.

The fresh-clone CI runs on 6f3766b, a50fd9c and 174efd7 took 39.5, 39.0 and 28.4 minutes of wall time on the 8-core machine that runs them now, with the model benches' clock decks beside their other decks and the lane run as two halves side by side. On a50fd9c the spec check took 2017 s and the planted faults 291 s, and the benches printed about 15,800 CPU seconds; 174efd7 changed only a unit test and its benches printed 9,800 CPU seconds against 13,500 for the same benches on a50fd9c, the spread of this machine's speed from one hour to the next. On a50fd9c the lane bench took 1320 to 1705 CPU s a corner (block decks 516 to 616, of which the clock deck 451 to 464, and the two halves 697 to 968), the model bench 657 to 859 (clock deck 400 to 429), the deskew bench 496 to 582, and the 64 rxclk runs 2207 s of wall time.

The CI runs here on 8 cores, on a machine that ran the CI of f9ecc5a 2.65 times faster than the slower one that landed it (1616 s against 4281 s), took these times. f9ecc5a: 1616 s, with the lane and deskew benches each running two transients side by side, so that up to thirteen ngspice runs shared the 8 cores, and the rxclk runs at 5 ps a step summing 3122 s of wall time. 319a2da (rxclk at 10 ps, the Verilator build shared, and the second half of both the lane and the deskew bench waiting for a free core): 1503 s; the rxclk runs summed 1472 s, but the ff lane then ran its halves one after the other and ended last, 23 minutes in. e0348ab (the lane's halves side by side again, the deskew bench in four parts two at once while a core is free, and fewer DC points in the noise deck): 1263 s, the figures of the README. Under sign-off's ``.spiceinit`` (HSPICE compatibility mode), the tt noise deck took 52 CPU s alone, 46 of them in its DC sweeps, and 32 with the new sweeps; the clock deck took 122 CPU s alone, and the lane bench printed 162 to 172 for it in the CI run on f9ecc5a, 145 to 181 on 319a2da and 116 to 125 on e0348ab; what makes the same deck cost more in some runs than in others was not found. Eight copies of the tt clock deck at once (without that ``.spiceinit``) took 125 CPU s each, as one alone did, and thirteen at once 147, which is what the second run's wait for a free core saves.


The CI run on 60fae75 (``.ci/run`` in a fresh clone, empty HOME, on the 8-core machine whose ngspice decks take about three times the CPU time of the earlier runs below, with scratch runs of the deskew line beside it for part of the time) took 141 minutes of wall time (8449 s), over the CI's two hours. Both configurations ended in SIGNOFF OPEN with every failed item on the pending list, the 312 unit tests passed, and all four planted faults were caught. The slice's spec check took 131 minutes and its faults 9.4. Its bench CPU seconds a corner were these. The lane bench took 2520 to 3724: 937 to 1543 for the model's block runs and link table, about 105 for the Verilator build and training, and 1471 to 2080 for the transistor lane, 4.8 to 6.8 CPU seconds a bit against the plan's 2 (ff the most). The model bench took 1292 to 1939, and the deskew bench, 256 codes at 10 ps a time step, 3305 to 3747, against the plan's 8 CPU minutes. The deskew runs could start only after the 50 rxclk runs of the locked rows, about 53 minutes in, and then ran for over an hour each, so they set the run's length. The configuration sets ``patience = 3`` on sign-off's time-outs for this machine. The rxclk bench changed after that run (a1cd2d2: shorter settling where at most two code bits change, and a walk at a given zero input), which turns the five zero-input full sweeps of ``duty_after_trim`` into walks and shortens every other code's settling by 1 ns. That change was not in the CI run, and its CPU time was not measured. The CI run on 137792f, before the changes in Design failures (CI over its two hours), spent 97 minutes in the spec check and had not finished its planted faults after two hours. Before that, the CI run on e4bcd46 took 43.0 minutes of wall time and 247 CPU minutes on the faster machine.

The plan gives the lane bench 14 CPU minutes a corner, 3 of them for the block runs of the model and the rest for the transistor lane at 2 CPU seconds a bit. With training on the model, the runs on 5b9bc5f took 669, 842, 607 and 564 CPU seconds at tt, ff, sf and fs. Of that, the block runs and link table took 104 to 202, the Verilator build and training 25 to 30, and the lane 436 to 610 (1.43 to 2.01 CPU s a bit). ff is 2 s over those 14 minutes and tt, sf and fs below them, with two benches and other jobs sharing the machine. Rerun one at a time at tt beside a lane run, the block decks took 17 CPU s for the noise deck, 4 and 8 for the two slicer decks, 10 for the data deck and 127 for the clock deck. The clock deck's four reruns at the ends of temperature and supply serve only the drift coefficients, which a training at the corner itself does not use. They are about a quarter of that deck's simulated time, and the lane bench now leaves them out.

A lane run simulates 304 bits (24 of lead-in, 254 compared, and the flush), 161 ns in all. The plan allows 2 CPU seconds a bit. The runs below came before the training on the model, when a clock-path probe chose the codes. At tt the bench stayed within it in the three runs on a lighter machine (1.77 to 1.79, the last on 653008a) and missed it in one run under a heavier load (2.16). sf (1.86 and 1.97) and fs (1.73 and 1.76) stayed within it on the lighter machine, and ff misses it at any load, because it needs about a third more Newton iterations. The CPU time of the same deck changes with the load on the machine, because each ngspice process holds about 2.2 GB of per-device model data and the runs compete for memory bandwidth. The table gives every run of the bench on commits 08523c0 to dd32371 (``signoff sim signoff/haskew.toml lane --corner X``, the tt runs in this tree and the others in copies of it). The lane deck is the same in all five commits, the probe is 47 ns long before 273c749 and 56 ns from it, and the lane run's time points do not change between runs at one corner. The load average, read now and then during the runs, stood at 8 to 9.4 on the 8 cores during the tt, ff and sf runs on 273c749 and at about 6.5 to 8.3 during the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - CPU s
     - CPU s a bit
     - Time points
   * - tt
     - 08523c0
     - 538
     - 1.77
     - 13318
   * - tt
     - cb6b3fc
     - 544
     - 1.79
     - 13318
   * - tt
     - 273c749
     - 657
     - 2.16
     - 13318
   * - tt
     - 653008a
     - 544
     - 1.79
     - 13318
   * - ff
     - 08523c0
     - 724
     - 2.38
     - 13863
   * - ff
     - 273c749
     - 862
     - 2.84
     - 13863
   * - ff
     - 653008a
     - 712
     - 2.34
     - 13863
   * - sf
     - 08523c0
     - 565
     - 1.86
     - 13253
   * - sf
     - 273c749
     - 667
     - 2.19
     - 13253
   * - sf
     - dd32371
     - 598
     - 1.97
     - 13253
   * - fs
     - cb6b3fc
     - 525
     - 1.73
     - 13286
   * - fs
     - 273c749
     - 536
     - 1.76
     - 13286


The first lane cost 8 CPU s a bit. These changes were tried on 40 ns slices of the lane (a deck cut at 40 ns with ``rusage all``) and on whole runs. Whole runs of one deck differed by up to 22% in CPU time with the load (538 to 657 CPU s at tt), so the table gives the iteration and time-point counts too, which do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
     - Kept
   * - KLU in place of Sparse 1.3
     - slice at tt
     - 190 to 115 CPU s, with 13380 and 12802 iterations; the whole lane took 548 CPU s and reproduced every figure of the earlier record
     - yes
   * - bypass off
     - slice at tt
     - 184 CPU s, 12837 iterations
     - no
   * - 50 ps step limit in place of 20 ps
     - slice at tt
     - 2219 time points and 10077 iterations against 3038 and 12802, the same 77 s of device loading, 113 CPU s
     - no
   * - vntol 1e-4, abstol 1e-10
     - slices at tt
     - 12324 and 13402 iterations, no saving
     - no
   * - 10 ps or 40 ps step limit, Gear
     - slices at ff
     - 20215, 21938 and 19701 iterations against 18947
     - no
   * - pad clamps left out, to find the extra iterations at ff
     - slice at ff, copy for measurement only
     - 18388 iterations against 18947, so the pads are not the cause
     - no
   * - clock lane serialiser or tx_clkdiv left out, ladder as two resistors
     - slices at tt, copies for measurement only
     - 104, 125 and 115 CPU s against 115; bypass makes their static devices cheap
     - no, all stay in the lane
   * - lead-in of 24 bits in place of 40
     - whole lane
     - 161 ns in place of 169 ns, 5% less CPU time
     - yes
   * - probe with KLU, then reltol 3e-3 and 6 ns windows
     - probe at tt
     - 40.5 CPU s with KLU alone over 47 ns (5244 time points, 19320 iterations), 24.4 CPU s for the final 56 ns probe (3888, 15477)
     - yes


The ff lane needs 5.7 Newton iterations a time point against 4.2 at tt, which no step limit or integration method above improved.
