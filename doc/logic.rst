Link logic
==========

The logic of one die is ``hs_ctrl``. It holds the transmit half of one direction and the receive half of the other, and both halves and the registers run on the die's 125 MHz core clock. The two dies take their core clocks from one frequency reference, so the link is mesochronous: every lane's words reach the receive core through a small FIFO from the lane's own word clock, and every time-out counts core cycles, so a forwarded clock that stops can't freeze the receive sequencer.

The sources are in ``rtl/``, one module a file. They are plain synthesisable SystemVerilog, and Yosys reads and synthesises ``hs_ctrl`` with its Slang front end.

.. list-table::
   :header-rows: 1

   * - Module
     - What it does
   * - ``hs_ctrl``
     - top of one die, sixteen lanes a direction
   * - ``hs_tx_seq``
     - transmit timeline: training PRBS7, alignment word, marker, data and windows, idle and exit, ``tx_ready``
   * - ``hs_prbs7_gen``
     - the word each lane sends: PRBS7 (x^7 + x^6 + 1, its own seed a lane), alignment word, marker, user data or the held word
   * - ``hs_tx_lane``
     - one a lane, the block for the flow to harden once: word source and gearbox, with the lane's PRBS7 seed as a tied input
   * - ``hs_tx_gearbox``
     - 16:8 on ck250, low byte first, d0 first on the line
   * - ``hs_rx_fifo``
     - packs two deserialiser bytes into a 16-bit word on the lane word clock and carries it into the core through an 8-word Gray-pointer FIFO; holding or skipping one read sets the whole-word delay
   * - ``hs_rx_gearbox``
     - bit slip of 0 to 15 over the last two FIFO words, and the alignment word search at all 16 offsets
   * - ``hs_prbs7_check``
     - two self-seeding checkers a lane, one on the even (rising slicer) bits and one on the odd (falling slicer) bits of the raw word, with their counts; in whole-word mode the rising one checks all 16 bits in their order
   * - ``hs_rx_lane``
     - one a lane, the block for the flow to harden once: the FIFO, bit slip, checkers and engine below, the lane's bit offset lock, marker freeze, word delay, window realignment and slips, and its own registered status word
   * - ``hs_train``
     - one a lane: sweep, eye pairing, ``ui_codes``, duty loop, centring, window re-centring, the one-UI hop and the whole-word check
   * - ``hs_rx_seq``
     - receive bring-up, alignment and marker, data and windows, idle and exit, ``rx_valid``, time-outs and the state that expired, stepping the lanes through each phase
   * - ``hs_regs``
     - registers on a plain word-addressed bus, reading the lanes' status words through one registered multiplexer
   * - ``hs_reset_sync``
     - reset synchroniser for each lane's word clock

Operation
---------

After reset both halves wait for their enable. The transmitter then sends PRBS7 for ``train_words``, the alignment word (``0x0F35``) for ``align_words`` and one marker word (``0xB2C6``), and from there user data with a window of ``window_words`` every ``recentre_period`` words. A window is PRBS7 followed by the alignment word for ``realign_words`` and one marker. ``tx_ready`` is high only in the data state, and the word on ``tx_data`` in such a cycle is taken.

The receiver starts as soon as every lane's FIFO holds a word. Each lane's ``hs_train`` walks its deskew code down to 0 and then measures every code up to 255. A measurement waits 12 words for the code to reach the core through the FIFO, seeds both checkers on one word and counts over ``count_words`` words (20 by default, never fewer than 17). A code passes a slicer when its count is zero. Runs of passing codes narrower than 4 codes are taken as edge noise and dropped. The rising run with a failing code on both sides whose centre is nearest code 127.5 is the rising eye, and the falling run whose centre is nearest that is the falling eye. ``ui_codes`` is the distance from the chosen rising run's start to the next run's start, or to the previous run's start or end. No table of runs is kept. The engine picks as the sweep passes each run's end, keeping the best rising run so far, the run before it, the two newest falling runs and the falling run nearest the rising choice. When a later rising run becomes the choice, its falling run is taken from the two newest, because a falling run two back lies more than one UI from it.

The duty loop then steps the corrector code one step at a time toward a smaller difference of the two centres (counted in half codes). After each step it measures the four edges again within 8 codes of where they were. It goes on through the codes that read zero and settles in their middle, or on the smaller reading either side of a sign change where no code reads zero. A corrector that reaches its end first sets ``duty_out_of_range`` and keeps its last code. The deskew code finally goes to the code nearest both centres, and one more measurement there checks the whole word. The rising checker then takes all 16 bits of the raw word in their order, seeds from the newest seven and predicts the next 16 bits a word, while the falling checker counts its own bits as before. The whole word fails when the two slicers take bits that are not neighbours. That happens when the duty error lies past half a UI (392 to 608 ps at 7 ps a code), where the falling run nearest the rising run belongs to the bit after next and both split checkers still pass. Such a lane reports ``pair_error``. A whole word that fails with the falling count not zero reports ``no_eye``, because the lane samples no eye there at all. Each edge is searched from where the edges found before it in the same search say it should be. Every code moves one step a word.

The receiver stays in training until 32 words before the end of the transmitter's training, so that it meets the alignment word. A lane locks its bit offset once one offset has shown the alignment word for 8 words in a row. On the marker each lane holds its FIFO and bit slip until the last lane has its marker too, and one word longer, so the latest lane ends with a word delay of 1 and none above 4. The first data word then leaves every lane in the same core cycle, and ``rx_valid`` follows the same timeline as ``tx_ready``.

In a window each lane measures its four edges within 4 codes, steps the duty code once toward zero difference, re-centres and checks the whole word. Every engine must be done by word ``window_words - realign_words - 3`` of the window, two words before the alignment words reach the lanes, or the window times out. A lane that flags ``no_eye`` or ``pair_error`` in a window sends the receiver to the fail state, so ``rx_valid`` stays low until the lane is trained again.

The alignment words at the window's end then let every lane check its bit offset, as in the first alignment: an offset that shows the alignment word for 8 words in a row is locked. A locked offset that differs from the lane's own is taken, and the lane's ``slips`` count goes up by one. If the change carries the offset past 0 or 15, the lane's FIFO also holds or skips one read, which changes the word delay by one. Both happen during alignment words, so no user word is touched. This puts right the two-bit shift of the deserialiser that a clock edge lost or gained in the clock path causes (for example at a deskew code change). Finally every lane must show the marker in the window's last word. A lane that shows it a word early or late can't be put right there, and the window times out with that lane marked in TIMEOUTS. When the rising run's lower edge is at code 8 or below, or its upper edge at 247 or above, the lane hops one UI toward the middle as the first action of the next window. The hop is ``ui_codes`` times the rising run's width now over its width at training, rounded. Sampling one UI later takes the next bit on each slicer, so the bit offset moves one bit down, from 0 to 15 with one more word of delay. A hop the other way moves it one bit up, from 15 to 0 with one word less. After a hop the edges are searched within 12 codes. A window that misses an edge returns the deskew code to where the window started (after a hop, to the hop's target), sets the lane's ``edge_lost`` bit, checks the whole word there and searches within 12 codes next time. At ss a step of 10 mV in the receiving die's supply between two windows moves every edge by about 7 codes, past the reach of 4. Only a miss at 12 codes marks the eye lost (``no_eye``).

A train request restarts a lane's engine from any state, and a checker start drops any count still running. So a retrain that the host asks for while an engine is still busy, for example after a window time-out, starts the full sweep on every lane at once.

Idle is taken in place of the next window, when each die's own register asks for it. The transmitter holds its word and stops the forwarded clock 16 words later, once the last data word has left the lanes. Both sides keep every code. Leaving idle, the receiver flushes its FIFOs and waits for words (``timeout_exit``), and the transmitter restarts the clock, sends PRBS7 for 16 words and then a whole training. The receiver trains again from its held codes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ``clk_i``
     - 1
     - in
     - die core clock, 125 MHz
   * - ``rst_ni``
     - 1
     - in
     - reset, active low
   * - ``ck250_i``
     - 1
     - in
     - transmit divider's 250 MHz clock, edges aligned with ``clk_i``
   * - ``reg_we_i``, ``reg_addr_i``, ``reg_wdata_i``
     - 1, 10, 32
     - in
     - register write, word address
   * - ``reg_rdata_o``
     - 32
     - out
     - read data of the address two cycles earlier
   * - ``tx_data_i``
     - 16 x 16
     - in
     - user word, one a lane
   * - ``tx_ready_o``
     - 1
     - out
     - the word on ``tx_data_i`` is taken this cycle
   * - ``tx_d_o``
     - 16 x 8
     - out
     - serialiser input, taken on the falling edge of ck250
   * - ``tx_seg_o``
     - 8
     - out
     - driver segments
   * - ``fwd_clk_en_o``
     - 1
     - out
     - forwarded clock enable
   * - ``wck_i``
     - 16
     - in
     - each lane's 250 MHz word clock
   * - ``rx_q_i``
     - 16 x 8
     - in
     - deserialiser words, earliest bit at q0, rising slicer at the even places
   * - ``rx_dsk_o``
     - 16 x 8
     - out
     - deskew codes, 0 least delay
   * - ``rx_dcc_o``
     - 16 x 6
     - out
     - duty codes, dcc5 the sign (set for negative), dcc4..0 the size
   * - ``ref_tap_o``
     - 4
     - out
     - ladder tap
   * - ``rx_data_o``
     - 16 x 16
     - out
     - received user word, one a lane
   * - ``rx_valid_o``
     - 1
     - out
     - ``rx_data_o`` holds a user word

Registers
---------

Addresses are word addresses. The per-lane block of lane n starts at ``0x100 + 4n``.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x000
     - CTRL
     - 4:0
     - 0
     - tx_enable, rx_enable, tx_idle, rx_idle, manual (bits 0 to 4)
   * - 0x001
     - TX_SEG
     - 7:0
     - 0x3F
     - driver segments, six on
   * - 0x002
     - REF_TAP
     - 3:0
     - 8
     - ladder tap
   * - 0x003
     - TRAIN_WORDS
     - 19:0
     - 40000
     - training PRBS7 words
   * - 0x004
     - ALIGN_WORDS
     - 15:0
     - 64
     - alignment words
   * - 0x005
     - RECENTRE_PERIOD
     - 19:0
     - 31250
     - words from one window to the next (0.25 ms). The sampling point holds within 0.05 UI of the eye centre while the receiving die's supply drifts by up to 5 mV/ms and the temperature by up to 1 C/ms at the default ``recentre_period``. Faster supply drift can move the eye out of a window's reach, and the lane then reports ``no_eye`` until it is trained again
   * - 0x006
     - WINDOW_WORDS
     - 15:0
     - 1300
     - window length, alignment words and marker included
   * - 0x007
     - COUNT_WORDS
     - 7:0
     - 20
     - checker count window, written values below 17 read 17
   * - 0x008 to 0x00C
     - TIMEOUT_WAIT, _TRAIN, _ALIGN, _MARKER, _EXIT
     - 19:0
     - 4096, 36000, 4096, 4096, 4096
     - receive time-outs in core cycles
   * - 0x00D
     - MANUAL
     - 13:0
     - 0
     - deskew code (7:0) and duty code (13:8) used when manual is set
   * - 0x00E
     - REALIGN_WORDS
     - 15:0
     - 16
     - alignment words at the end of each window, before its marker; a slip is put right only with 10 or more
   * - 0x010
     - STATUS
     - 11:0
     - read only
     - receive state (3:0), transmit state (6:4), receive state whose time-out expired (11:8)
   * - 0x011
     - FLAGS
     - 31:0
     - read only
     - ``no_eye`` by lane (15:0), ``duty_out_of_range`` by lane (31:16)
   * - 0x012
     - TIMEOUTS
     - 15:0
     - read only
     - lanes that held up the state whose time-out expired
   * - 0x013
     - PAIRS
     - 15:0
     - read only
     - ``pair_error`` by lane
   * - 0x100 + 4n
     - LANE_CODES
     - 30:0
     - read only
     - deskew (7:0), duty (13:8), ``ui_codes`` (23:16), bit offset (27:24), word delay (30:28)
   * - 0x101 + 4n
     - LANE_EDGES
     - 31:0
     - read only
     - rising low, rising high, falling low, falling high edge (one byte each, from bit 0)
   * - 0x102 + 4n
     - LANE_ERRORS
     - 31:0
     - read only
     - last rising count (15:0) and falling count (31:16)
   * - 0x103 + 4n
     - LANE_STATUS
     - 31:0
     - read only
     - hop count (7:0), ``no_eye`` (8), ``duty_out_of_range`` (9), ``timeout`` (10), ``pair_error`` (11), ``edge_lost`` (12), rising run width at training (23:16), ``slips`` since enable (31:24, saturating)

Receive states are 0 off, 1 wait, 2 train, 3 align, 4 marker, 5 aligned, 6 data, 7 window, 8 idle, 9 exit and 10 fail. A time-out sends the receiver to the fail state and keeps the state that expired. The transmit states end on their own counts, so they need no time-out. Idle has none, because each die's own register ends it.

Testbench
---------

``python3 -m haskew.logic`` is the command bench ``logic``. It builds ``tb/hs_tb.sv`` with Verilator once, writes each case's tables and commands into the run folder, runs every case, and then runs the reset test ``tb/hs_reset_tb.sv`` in Icarus. It prints one line a case and the figures ``failures``, ``cases``, ``reset_unknown_outputs``, ``centre_error_ui``, ``hops`` and ``cpu_s``. A case name on the command line runs that case alone.

The testbench holds two dies: the host's transmit half sends and the chiplet's receive half receives, on core clocks 3.25 ns apart. The lanes between them are modelled from a link table (``haskew/link_table.py``). The serialiser launches each word 2 ns after the falling edge of ck250, and the forwarded clock has an edge every 1 ns at the receive pad. The rising slicer samples ``delay_ps[code]`` after each edge, scaled by the drift, and the falling slicer one UI later plus the duty error and ``dcc_ps[code]``. Each sample takes the bit under it, and a fixed-seed xorshift flips it with the table's error probability at that phase (1 ps steps, so rates below about 2e-10 never flip a bit). Each lane's word clock follows its clock path and restarts in a random one of eight word phases after idle, and word clock edges sit on a 250 ps grid so that lanes share simulator time steps.

Three checks run through every case. The user stream is compared as whole 256-bit words, so a word lost, added or split between lanes fails. Each checker's count is compared with the flips that the bench injected on that checker's own slicer in the words it counted, whenever the seed word's own bits were clean. A whole-word count is compared with the flips on both slicers, whenever the falling slicer took the bit after the rising slicer's in every word counted. A count over words that a stopped FIFO held is not compared, because those words are no PRBS7 and the engine that asked for the count is restarted. The transmit word source and the drift steps follow the same fixed seed, so runs repeat.

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Checks
   * - ``train_slow_line``, ``train_fast_line``
     - 7 ps a code from 300 ps, and 5 ps a code from 250 ps
     - every lane within 0.05 UI of both eye centres, duty within 15 ps, no flags, 2000 words whole, counts exact
   * - ``duty_plus_0p1_ui``
     - +50 ps of duty error
     - as above, at least 2000 checker counts compared and exact
   * - ``middle_at_transition_plus``, ``_minus``
     - code 127.5 within 20 ps of a transition, 40 ps of duty error each way
     - as above
   * - ``reset_code_in_crossing``
     - code 0 samples at a transition
     - as above
   * - ``duty_loop_middle``
     - corrector step 1 ps, sharp edges, about 3.5 codes read zero
     - each lane's duty code is the middle of the codes that read zero, duty within 8 ps
   * - ``falling_nearest_plus_80ps``, ``_minus_80ps``
     - 0.9 UI eye, 80 ps of duty error each way
     - as for training
   * - ``duty_out_of_range``
     - lane 3 has 150 ps of duty error against a 108 ps corrector
     - lane 3 alone flags ``duty_out_of_range`` with code 63 kept, the others trained
   * - ``closed_eye``
     - lane 5 errs on every bit
     - lane 5 alone flags ``no_eye`` after its code reached 255, no time-out, no user word
   * - ``lanes_a_word_apart``
     - lanes 20 ps apart either side of a range middle at a transition, dividers in all eight phases
     - the lanes' eyes a UI apart, the stream whole
   * - ``stream_across_windows``
     - 500 data words a period
     - five windows, 3000 words whole, none lost or added
   * - ``idle_supply_step``
     - trained at 1.71 V, idle, 1.89 V, exit
     - retrained on user data, the stream whole across idle
   * - ``clock_lost_after_idle``
     - the forwarded clock is not restarted
     - exit time-out, fail state, STATUS shows the exit state
   * - ``drift_temperature_from_low``, ``_high``, ``drift_supply_from_low``, ``_high``
     - trained at one end, four (temperature) or two (supply) recentre periods of drift a window, the eye placed on the side the drift carries it toward
     - every lane hops, sampling within 0.05 UI of both centres, stream whole
   * - ``hop_wraps_both_ways``
     - lanes at bit offset 15 and 0, steep synthetic drift down and up
     - offsets wrap 15 to 0 and 0 to 15 on the same lanes, stream whole
   * - ``edge_slip_in_window``
     - lanes 0 to 7 lose one forwarded clock edge and lanes 8 to 15 gain one, at their first code change in a window
     - every lane counts one slip (LANE_STATUS of lane 0 reads it), trained, no flags, 3000 words whole
   * - ``pair_error_450ps``
     - lane 3 has 450 ps of duty error
     - lane 3 alone flags ``pair_error`` (PAIRS and its LANE_STATUS), no other flag, no time-out, no user word
   * - ``retrain_after_window_timeout``
     - windows cut to 60 words, so every engine is still busy when its window ends; then windows of 1000 words, both dies off and on
     - the window times out, every lane's code reaches 255 again in its new sweep, trained, stream whole
   * - ``hop_at_ff``
     - 500/121 ps a code (one UI about 121 codes) with a 4 ps corrector step, the default window of 1300 words, skews over 20 ps each way, the path shrinking 0.2% a window for 45 windows
     - every lane hops once, every window's engines done within 1281 words, stream whole
   * - ``reset_in_icarus``
     - reset asserted with every clock running, then both halves enabled and every register read
     - no output of ``hs_ctrl`` holds an x or z bit

The synthetic cases use ``synthetic_table``: a linear delay line, a corrector of 3.5 ps a step and identical Gaussian-edged eyes from 60 to 440 ps within the bit (sigma 8 ps) unless the case says otherwise. No case uses a table from the model yet.

The drift runner ``run_drift`` (and ``drift_sweeps`` for all four sweeps of a corner) is the entry that the model bench calls with a corner's link table, temperature and supply. It trains at the start of the sweep and moves the clock path by one recentre period's drift a window (500 windows for temperature, 144 for supply), with windows of the default 1300 words and 100 data words a period. Package skews are spread over 20 ps each way. It returns the worst distance of each slicer's sampling point from its eye centre, sampled after every window and after every drift step, the hops, and the words compared.

A planted fault, ``tests/faults/mixed_seed.patch``, seeds both checkers of a lane from one PRBS7 register loaded with the newest seven bits of the line. It is caught by the count check. In the fault phase of the fresh-clone CI run on 5ee740a every one of the 25 Verilator cases failed on checker counts that differed from the injected flips (74 to 1875 wrong counts a case), and lanes of several cases also ended with up to 55.5 ps of duty error left, the failure that a shared checker causes in silicon.

Results
-------

All figures below come from the RTL on synthetic link tables in Verilator 5.046 and Icarus 13.0, in the logic bench of the fresh-clone CI run on 5ee740a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``failures``
     - 0
     - at most 0 (row ``logic_bench``)
   * - ``cases``
     - 26 (25 in Verilator and the reset test)
     - at least 8 (row ``logic_cases``)
   * - ``reset_unknown_outputs``
     - 0
     - at most 0 (row ``logic_reset``)
   * - worst ``centre_error_ui`` of the drift cases
     - 0.043 UI (``drift_supply_from_low``)
     - 0.05 UI in the cases
   * - ``hops`` in the drift cases
     - 64 (every lane once in each sweep)
     -
   * - latest word of any window at which every engine was done
     - 1032 (``hop_at_ff``)
     - 1281 in that case
   * - ``cpu_s``
     - 90
     - 120 (the plan's budget)

A drift runner call of four sweeps on a synthetic table (450 ps at code 0, 5.5 ps a code, the eye where the middle rule put it) took 62 CPU seconds with its build, and kept sampling within 0.028 UI of both centres with no hop and every word whole. Earlier calls of the same took 77 CPU seconds, so the minute that the plan allows for it is met only just, if at all. No drift runner call has been made on a table from the model yet.
