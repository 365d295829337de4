Haskew datasheet
================

All figures below are from the schematic in ngspice, with the sky130A models, junction areas on every device and estimated wire loads. Nothing is extracted yet, because the clock buffer is not drawn. Each table names the bench and the run that made it. Rows that the specification asks to hold after extraction are shown here on the schematic and stay open in ``signoff/pending``.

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

Duty corrector (bench ``rxclk``, trimmed by the training's rule with edges quantised to 12 ps, measured at the code found). The rxclk bench uses its own 16-inverter stand-in for the deskew line, so the deskew line's own duty error is not in these figures. Figures from the CI run on commit fc8b063, stopped after its rxclk runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Range, smaller direction (ps), row at least 75
     - 128.0
     - 141.9
     - 110.7
     - 120.3
     - 123.6
   * - Largest step (ps), row at most 10
     - 5.11
     - 7.04
     - 4.22
     - 5.30
     - 4.81
   * - Worst duty after trim over -0.1 to +0.1 UI input (UI), row at most 0.03
     - 0.0011
     - 0.0053
     - 0.0038
     - 0.0035
     - 0.0042

Over 10 mismatch samples at tt the worst duty after trim is 0.0060 UI at +0.1 UI input and 0.0048 UI at -0.1 UI.

With the two dies' supplies exchanged at the skewed corners (own row ``duty_after_trim_swapped_supplies``, transmitter at 1.71 and 1.89 V at sf and fs, input -0.1 and +0.1 UI, ``signoff sim`` on the working tree) the worst duty after trim is 0.0040 UI, at fs with the transmitter at 1.89 V and -0.1 UI input.

Deskew line
-----------

Bench ``deskew``: all 256 codes in one transient, the code stepping once a word (8 ns) under a running 1 GHz clock from the real clock receiver, loaded by the clock buffer. Figures from the CI run on 7e2c324.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Largest step (ps), row at most 12
     - 7.74
     - no settled edge from code 243
     - 6.51
     - 9.28
     - 7.00
   * - Smallest step (ps), row at least 0
     - 3.32
     - as above
     - -0.11
     - 3.16
     - 2.86
   * - Range (ps), row at least 500
     - 1321
     - as above
     - 779
     - 1545
     - 1197
   * - Insertion at code 0 (ps)
     - 918
     - as above
     - 715
     - 1002
     - 899
   * - Energy at mid code (pJ/bit)
     - 1.11
     - 1.10
     - 1.06
     - 0.97
     - 1.27

At ss the line stops passing the clock at high codes (from code 192 in the lane's probe), and at ff it steps backwards once by 0.11 ps, so the three deskew rows stay open. A second line, simulated at every corner and not adopted, is described among the design failures.

Slicers and reference
---------------------

Slicer offset over 12 fixed-seed mismatch samples at every corner (bench ``slicer``, row ``slicer_offset``, mean plus and minus three sigma within 30 mV): worst 16.7 mV at ff. Decision time for 10 mV past the offset is 192 ps at tt and 254 ps at ss at mid-rail, and 348 ps at ss with the input at 0.75 V. Kickback on the 2 pF reference is about 5 mV peak to peak. The ladder draws 10.1 uA at tt, with taps 40.0 mV apart.

Channel and pads
----------------

The channel model loses 3.0 dB at 1 GHz between 50-ohm ends (victim 3.002 dB, clock line 2.996 dB) with 60 ps of group delay. NEXT is -34.2 dB and FEXT -39.4 dB at 1 GHz for one neighbour. Its pulse response agrees with the inverse FFT of its S21 within 0.38% of the peak. These come from ``tests/test_channel.py``. The pad measures 195 fF at 0.9 V at tt (bench ``channel_pad``).

Lane
----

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
