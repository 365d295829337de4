Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by hand. A second reading of the plan added cases 10 to 15, the review of the first transistor lane cases 16 to 22, a third round, on the trained lane, the logic and the CI's cost, cases R19 to R30, a fourth, on the switched-load line's decode and benches that share nothing, cases R31 to R40, and a fifth, on the logic in the stock flow, the receive path at a crossing and the CI's cost with the flow, cases R41 to R58. The fifth round ran the stock flow on scratch copies of the logic and the transistor lane at the four crossings, and its last seven cases come from one reviewer's reading of the change that they prompted. Cases R59 to R61 come from runs of the rxclk bench and from CI's time. Nothing in this table was found by simulation unless the last column names a run. Where the part that a case concerns is not built yet, the case stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One checker seeded from a mix of both slicers' bits lets a wrong falling bit spoil the rising count. At tt with +0.1 UI of input duty error a true 50 ps difference read 23 ps on average.
     - serious
     - One self-seeding checker per slicer on its own bits, windows of at least 17 words.
     - logic bench, every case compares each checker's count with the flips injected on its own slicer (``duty_plus_0p1_ui`` at +0.1 UI), and the planted fault ``mixed_seed``
   * - 2
     - Each slicer picking its eye alone can pair eyes a UI apart. At ss with +50 ps of duty error the loop read +450 ps and walked to the end of the corrector.
     - serious
     - The rising eye is chosen first and the falling eye is the run that overlaps it.
     - logic bench cases ``middle_at_transition_plus`` and ``middle_at_transition_minus``
   * - 3
     - A lock step at the reset code never locks at ss, sf and fs, where code 0 samples within 80 ps of a transition.
     - serious
     - No lock step. The sweep starts at once and ``no_eye`` is reported only after the whole range.
     - logic bench case ``reset_code_in_crossing``
   * - 4
     - Six 400-ohm segments give 67 ohm at tt and up to 80 ohm at ss.
     - serious
     - Segments of about 300 ohm, at least two thirds in poly, six on by default.
     - bench ``txdrv``, row ``tx_impedance`` at every corner
   * - 5
     - Training read each centre to half a code, so the duty loop stopped with 0.035 UI left and centring missed by 14 ps.
     - serious
     - The duty loop passes through the codes that read zero and settles in their middle; deskew step at most 8 ps at ss; drift windows every 0.25 ms.
     - bench ``rxclk`` (trim by that rule with edges quantised to 12 ps), rows ``duty_after_trim``, logic bench case ``duty_loop_middle``, and ``centre_drift`` from the model bench at every corner
   * - 6
     - A search of 4 codes around the old edges after idle finds no edge when the supply moved from 1.71 to 1.89 V during idle.
     - serious
     - On exit the receiver trains again from its held codes.
     - logic bench case ``idle_supply_step``
   * - 7
     - Five benches each rebuilding the 256-code deskew table cost 180 to 340 CPU minutes.
     - serious
     - Only the deskew bench sweeps all codes, in one transient. The model bench measures the line at its 16 segment boundaries and around the trained edges, and the lane bench runs the transistor lane once at the trained codes.
     - CI run time, recorded in the README
   * - 8
     - The two dies' supplies can differ by 0.18 V, so the eye can sit 90 mV off the default reference tap.
     - minor
     - Corners carry ``vdd_tx`` and split it both ways; eye height is taken about vref.
     - lane rows at sf and fs
   * - 9
     - The 1/16 clock share was 0.31 pJ/bit before its receiver was counted.
     - minor
     - The clock lane and its receiver are metered on their own supplies and counted at 1/16.
     - lane bench, row ``energy``
   * - 10
     - Lanes can pick eyes a UI apart (codes 80 and 180 at tt) and then deliver words k and k+1 together. The repeated alignment word looks the same in every word, so each lane reports success.
     - serious
     - End alignment with one distinct marker word on all lanes, give each lane a whole-word delay that lines the markers up, and compare the full 256-bit word in the logic bench.
     - logic bench case ``lanes_a_word_apart``, and the 256-bit word compare in every case
   * - 11
     - A die trained at 1.71 V picks the eye near code 173, and at 1.89 V the eye's right edge moves past code 255, so re-centring loses it.
     - serious
     - Pick the lowest pair of whole eyes, and start the drift case from both ends of supply and temperature.
     - superseded by the eye nearest the middle with a one-UI hop; logic bench drift cases and ``hop_wraps_both_ways``
   * - 12
     - User data has nowhere to go during a re-centring window: about 750 words a window are lost, and the receiving user sees PRBS7 as data.
     - serious
     - Add ``tx_ready`` and ``rx_valid``, low during training, windows and idle, and carry a continuous stream across several windows in the logic bench.
     - logic bench case ``stream_across_windows``
   * - 13
     - A receive core clocked by the forwarded clock freezes its own time-outs when the clock fails to restart after idle. Clocked by its own die instead, a 100 ppm difference slips a 4-word FIFO in about 20,000 words.
     - serious
     - Run the receive core, registers and time-outs from the receiving die's clock, and require one shared frequency reference.
     - logic bench case ``clock_lost_after_idle``
   * - 14
     - The clock receiver's threshold and the split supplies can put 240 mV between threshold and swing centre (sf silicon, receiver at 1.89 V, transmitter at 1.71 V), 48 ps of duty, 108 ps in all against 90 ps. The locked sf and fs corners split the supplies the other way.
     - serious
     - Corrector sized for at least 110 ps, and the rxclk bench run at sf and fs with the supplies exchanged.
     - bench ``rxclk``: own rows ``duty_after_trim_swapped_supplies`` (supplies exchanged at sf and fs), ``duty_after_trim_0p12`` (0.12 UI of input duty error either way, every corner) and ``dcc_range_ff`` (110 ps at ff)
   * - 15
     - Before trim the rising eye can overlap two falling runs, and a search upward from code 0 pairs the wrong one, reading -420 ps for +80 ps.
     - serious
     - Take the falling run whose centre is nearest the rising run's centre.
     - logic bench cases ``falling_nearest_plus_80ps`` and ``falling_nearest_minus_80ps``
   * - 16
     - The first deskew line lost the 1 GHz clock from code 192 up at ss, because its switched loads slowed the stage nodes, and it took 918 ps at code 0.
     - serious
     - A chain of 64 equal inverters tapped every two stages, switch trees and an eight-slice interpolator, so that no load on the clock depends on the code; budgets of at most 450 ps at code 0 at tt, at least 1050 ps of range at ff, at most 10 ps a step at ss, and high and low times at ck_d of at least 0.35 UI at every code.
     - deskew bench at every corner: rows ``deskew_pulse``, ``deskew_range_two_ui``, ``deskew_step``, ``deskew_monotonic`` and ``deskew_insertion``; the step, monotonic and insertion rows stay on the pending list with their figures
   * - 17
     - The lane cost 8 CPU seconds a bit and the deskew bench 47.5 CPU minutes a corner, so a whole run did not fit the plan's CPU time.
     - serious
     - KLU in the transient decks, the code stepped every 4 ns in the deskew bench, no block run that the model does not use; targets of 2 CPU seconds a bit for the lane and 8 CPU minutes a corner for the deskew bench.
     - each command bench prints ``cpu_s``, and the README gives each bench's CPU time and the CI's wall time with the run that made them; the new line misses both per-bench targets (README, CPU time)
   * - 18
     - An eye fixed at training drifts off the deskew range when the die was trained at one end of temperature or supply and moves to the other.
     - serious
     - Train on the eye nearest the middle of the range, and hop one UI toward the middle when an eye edge comes within 8 codes of an end.
     - logic bench cases ``drift_temperature_from_low``, ``drift_temperature_from_high``, ``drift_supply_from_low`` and ``drift_supply_from_high``, and the model bench's drift sweeps at every corner (row ``centre_drift`` and the own row ``drift_stream_failures``)
   * - 19
     - A hop of the training's ``ui_codes`` lands 67 ps off centre once drift has changed the size of a code.
     - serious
     - The hop is ``ui_codes`` scaled by the rising run's width now over its width at training, and the edge searches after a hop reach 12 codes.
     - the same drift cases, in which every lane must hop
   * - 20
     - A hop and the edge measurements take about 1070 words, more than a 750-word window.
     - serious
     - A hop is decided in one window and made first in the next, and a window is 1000 words by default.
     - the same drift cases, with the user stream compared word by word
   * - 21
     - With the latest lanes at a whole-word delay of 0, a hop that wraps a lane's bit offset from 15 to 0 needs a delay of -1, and a 4-word FIFO can't hold a delay of 3.
     - serious
     - The latest lane is aligned at delay 1, the delay runs from 0 to 4, and the lane FIFO holds 8 words.
     - logic bench case ``hop_wraps_both_ways``
   * - 22
     - The duty code is kept across a hop while the line's own duty changes with the code: 30 ps over one UI of codes leaves 0.06 UI after a hop. The first lane's sampling clock at duty code 0 was off by +0.179 UI at sf and -0.129 UI at fs, which the rxclk bench, trimming through a duty-neutral stand-in for the line, never saw.
     - serious
     - The line's own duty error stays within 10 ps at every code and changes by at most 5 ps over one UI of codes.
     - deskew bench rows of the project's own ``deskew_own_duty`` and ``deskew_own_duty_change`` at every corner, both on the pending list with their figures
   * - R19
     - The deskew line is a tapped chain with an interpolator, not the specification's switched-load inverters, because the plan's 450 ps insertion is below what any switched-load line with 1050 ps of range at ff can reach.
     - serious
     - A line of 32 inverters with 255 unary MOS gate units of both polarities in 16 rows, and the own 450 ps row kept on the pending list.
     - pending part ``deskew_switched_load``: the line was built and its deskew bench run at ss and ff, but 40 ns of it at a fixed code cost 238 CPU s against the tapped line's 77, which the CI's time can't hold (Design failures, Switched-load line left out for its simulation cost); the tapped line stays and is judged by the deskew rows at every corner
   * - R20
     - At ss the line gains or loses a ck_d edge at some code changes, the bench changes codes at one clock phase only, and nothing in the logic notices the two-bit slip that follows.
     - serious
     - No switch in the clock's path, code changes at four or more phases at every row boundary in the bench, and alignment words with a slip check at the end of every window.
     - row ``deskew_glitches`` (pending at ss with the tapped line, whose bench still changes each code at one phase); the logic's slip check by logic bench case ``edge_slip_in_window``
   * - R21
     - The logic synthesises to 187,000 cells because every lane holds its own training engine with eight stored runs, so the flow can't finish.
     - serious
     - One engine for all lanes with a record of about 200 flops a lane.
     - pending part ``logic_one_engine`` and the flow rows
   * - R22
     - A train request that arrives while a lane is busy is dropped, so recovery after a window time-out leaves a lane untrained.
     - serious
     - A train request restarts a lane from any state.
     - logic bench case ``retrain_after_window_timeout``
   * - R23
     - A duty error past half a UI pairs the falling slicer two bits late, and from 392 to 608 ps the loop settles a whole UI off with no flag.
     - serious
     - A whole-word check after centring and in every window, and ``pair_error``.
     - logic bench case ``pair_error_450ps``
   * - R24
     - The model's eye rows pass for an ideal square wave at the rails, so they prove little, and what the logic trains on is never held against transistors.
     - serious
     - Each slicer's sampling offset from its eye centre, transistor lane against model, within 0.05 UI; the model launches the neighbours at the victim's measured first edge.
     - own row ``model_sampling`` from the lane bench at every corner, met in the CI run on a50fd9c (0.0108 UI worst, ss)
   * - R25
     - The model carries one duty figure for every deskew code and no duty drift.
     - moderate
     - The line's duty by code, interpolated as its delay is, and its drift, in the link table and the drift cases.
     - row ``centre_drift`` and ``drift_stream_failures`` from the model bench at every corner, ``tests/test_link_table.py``
   * - R26
     - The drawn buffer loses the clock at code +31 at ss and sf because one starved node carries each sign's whole bank, and at sf the output split's wire adds 29 ps at code 0.
     - serious
     - Each sign's bank split over two starved nodes of at most 16 units, the split and the pass gate's far node on straps.
     - ``clkbuf_dcc_range`` of ``signoff/rx_clkbuf.toml`` at every corner, and the rxclk and lane rows on the extracted buffer
   * - R27
     - CI took 123 minutes and 811 CPU minutes on the slower 8-core machine, over its 120.
     - serious
     - Decks one at a time in each bench, further ones only while a core is free (the deskew bench's four parts, up to three of the model's block decks, the four drift sweeps), the lane in one run of 303 bit times from a reset at 2 ns, the model's clock path as a deck held at code 128 and a deck of the receiver and line alone at 5 ps, the clock decks' operating point held at ff so that the clock starts after 1 ns, duty changes settled 2.5 ns, the clock lane as its mux, merged swapped-supply runs, rxclk at 10 ps a step; the block decks and the Verilator build that benches once shared are now run or built by each bench (R35).
     - the CI's wall time and each bench's printed CPU seconds, recorded in the README: 21.0 minutes for the fresh-clone CI run on bd81a69 on this 8-core machine, about 23.3 minutes on the faster kind and 100 on the slower by the e2defa4 deskew deck run here just before it (809.2 CPU s), so the faster kind's bar of 25 minutes is met and the slower kind's 60 is not
   * - R28
     - A window of 1000 words can't hold a hop of about 120 codes at ff and the search after it.
     - serious
     - ``window_words`` of 1300 and a search that walks out from each predicted edge.
     - logic bench case ``hop_at_ff``
   * - R29
     - 40,000 cells can't hold the logic, because 43,000 of the first logic's cells lie outside the engines.
     - serious
     - A cell budget per module summing to 42,000 against 45,000.
     - pending part ``logic_one_engine`` and the flow rows
   * - R30
     - The first CPU table sat far below the measured costs of the lane, model and deskew benches.
     - serious
     - Each bench's measured cost in the README beside the plan's share.
     - the README's CPU table, from the CI run that it names
   * - R31
     - A switched-load line with a decode gate at every unit holds 2976 devices and costs three times the tapped line's simulation time, so it was left out of the lane.
     - serious
     - Two unary segments decoded once for the line, 15 coarse lines of 16 units and 15 fine lines of one, each line driving its units' channels from its own driver, units of one line on one node one device. The line holds 610 transistors.
     - rows ``deskew_step``, ``deskew_monotonic``, ``deskew_range`` and ``deskew_glitches`` at every corner, met in ``signoff sim`` on b93d411 and in the CI run on a50fd9c at the line's present sizes; 40 ns of clock receiver and line at tt took 30.2 CPU s against 39.0 for the tapped line (Deskew line in the datasheet)
   * - R32
     - A deskew bench that reads each code soon after it changes, against 2.4 to 4.6 ns of insertion, blends two codes and can hide a backward carry or a unit on the wrong line.
     - serious
     - Each code's delay and high and low times as the sum over the line's 66 inverters, each read from edges that entered it at least 0.75 ns after the code lines changed; four rising code changes at four clock phases at every row boundary, with the edge count at ck_d.
     - the deskew rows at every corner, and the planted fault ``deskew_wrong_line`` on the short bench of the row boundaries (own row ``deskew_boundary_steps_tt``, -16.29 ps under the fault)
   * - R33
     - The lane deck's 20 ps step puts ck_s and ckb_s about 27 ps late against a 2 ps step, so the reference for ``model_sampling`` is a twentieth of a UI off.
     - serious
     - The offset taken in two parts: the sampling clocks less the clock pad from the lane's own clock path cut from its netlist and run at 2 ps with the default reltol (within 0.4 ps of a 1 ps step at tt, ss and fs), the pad less the eye centre from the lane at 20 ps; the model's clock and line decks at 3 ps, and its data delay and single-bit transitions mended.
     - own row ``model_sampling`` at every corner from the lane bench, met in the CI run on bd81a69 (0.0037 to 0.0107 UI); the step study under Lane time step in the datasheet (``make steps``)
   * - R34
     - Units of both polarities alternating within an inverter pair leave the drift of the line's own duty from unequal slews, -7.2 to -15.0 ps along the first line at ss.
     - serious
     - Inverter pairs of two kinds skewed oppositely, alternating along the chain, each group spread over one pair of each kind. The own duty now stays within 7.1 ps at every code and corner. After five recorded attempts at the fine units' placement and size it still changed by 8.78 ps over one UI at sf and 5.21 at ff, in the first row; with the line resized for its energy (Design failures, Energy of the line) it changes by 5.34 ps at sf and meets the row elsewhere.
     - own rows ``deskew_own_duty`` (met) and ``deskew_own_duty_change``, on the pending list at sf (CI run on a50fd9c)
   * - R35
     - The lane and model benches share block runs, and three benches a Verilator build, through a store under a lock.
     - serious
     - The store is removed. Every bench runs its own decks in its own run folder, and ``make tb`` builds the testbench from source before sign-off; the logic fault's entry rebuilds it.
     - each bench's printed CPU seconds and the CI's wall time in the README, from the CI run on bd81a69
   * - R36
     - No planted circuit fault moves a row of the model.
     - serious
     - The clock buffer fault aimed at ``centre_drift_sf`` again, with the model bench at sf running its own block decks.
     - ``[[fault]] clkbuf_sizing``, caught in the CI run on bd81a69: the model bench on the patched copy at sf read a centre error of 0.5 UI and 17 failed checks, against 0.0467 UI on the product
   * - R37
     - At a carry the fine lines can fall before the coarse line rises, so an edge in flight comes out a few steps early.
     - minor
     - Both decoders put every output three gates from the bits, and every line has the same driver.
     - ``deskew_glitches`` at every corner, with four rising changes at each row boundary
   * - R38
     - A carry holds only while a coarse group weighs 16 fine units within about -3% and +7%.
     - minor
     - Every line, coarse or fine, has the same driver, which held the groups within -2.4% and +4.7% at every corner in the CI run on a50fd9c; drivers sized per unit left them 1.5 to 5.4% heavy, with a carry of 13.2 ps at ss, so the same strength per unit was not kept (Design failures).
     - own rows ``deskew_group_weight_low`` and ``deskew_group_weight_high`` at every corner
   * - R39
     - The plan's slew limit allows fewer than the 32 loaded stages that passed at ss.
     - minor
     - 32 loaded inverter pairs, 64 stages.
     - ``deskew_pulse`` at every corner (narrowest phase 405 ps, fs, in the CI run on a50fd9c)
   * - R40
     - The margin's 10 ps of periodic jitter holds only about 2 mV of supply ripple on the clock path, and every bench has ideal supplies.
     - minor
     - A clock-path deck with a stated ripple through a real supply impedance; not built.
     - not covered; the stretch row ``margin_1e12`` still assumes 10 ps
   * - R41
     - Each lane's training engine holds a 23 ns path at the slow corner, from its edge registers through the run table and a multiplier back to them, so the logic cut to 4 lanes missed its 8 ns core period by 12.75 ns in a scratch flow.
     - serious
     - An engine per lane whose arithmetic works on registered operands, one add or shift a core cycle, with runs picked on the fly and no table of runs.
     - pending part ``logic_one_engine`` and the flow rows ``flow_setup``, ``flow_hold`` and ``flow_route``
   * - R42
     - ``rst_ni`` resets ck250 and word-clock flops directly and missed their recovery checks by 2.75 and 3.44 ns, and ``tx_d_o`` has half a ck250 period (-0.90 ns).
     - serious
     - A reset synchroniser for each clock domain, ``rst_ni`` into those alone with its exception in the SDC, and a whole ck250 period for ``tx_d_o``.
     - pending flow rows ``flow_setup`` and ``flow_hold``
   * - R43
     - At ss, 1.71 V and -20 C with passives high the lane lost 2 of 127 rising-path bits with every slicer decision right, because the divider flop that makes c5b raised its output 670 to 840 ps after the falling ck_s edge, where the rising slicer's output changes.
     - serious
     - The rising slicer's output retimed on ckb_s by a flop of its own, both 1:2 stages taken on one divider of ck_s whose edges come half a period after both streams change and whose delay tracks the retiming flop's, the falling stream delayed by two inverters, and the divider flop with one output pull-up in place of the series pair (Design failures, Deserialiser race at ss and -20 C).
     - own row ``rx_capture_margin`` at every corner, 201.8 ps worst (ff) at the five corners and the four crossings in ``signoff sim`` on a0581a4; ``make crossed``, where the lane at each of the four crossings compares 254 bits with no error on either path, and the lane at ss_cold at a 5 ps step with the default tolerance did the same (1071 CPU s, on a0581a4)
   * - R44
     - The lane deck's 20 ps step showed 2 of those errors where a 5 ps step with the default tolerance showed 36, so the lane's PRBS rows can't stand on a step coarser than the receive path's margins.
     - serious
     - Every capture's setup and hold margin measured at 5 ps with the default tolerance on a short deck, held to at least 150 ps, which no step error of the lane deck can eat.
     - own row ``rx_capture_margin``, bench ``rx_capture`` at 5 ps with the default tolerance over 280 bits of PRBS7, every flop of the deserialiser and the words at wck
   * - R45
     - At one add a cycle in one shared unit, 16 lanes need 112 cycles after a window's last edge and 512 more when all hop in the same window, past the window at ff.
     - serious
     - Each edge goes into its lane's running sums as it is found, hop lengths are computed in the data period after the deciding window, and each lane has its own engine.
     - pending part ``logic_one_engine`` (the window case at ff with all 16 lanes hopping)
   * - R46
     - With the flow, CI stands for more than 110 minutes on the slower kind, against its limit of 120.
     - serious
     - The flow bench listed first so that it starts at once, within 45 CPU minutes, and the whole ``.ci/run`` within 145 CPU minutes and 22 minutes of wall time on the faster kind, the rest within 100 CPU minutes and 18 minutes.
     - the README's CI record with each bench's CPU seconds: the fresh-clone CI run on b42621d took 129.7 CPU minutes and 18.7 minutes here, about 138 CPU minutes and 19.9 minutes on the faster kind by the reference deck (752.8 CPU s here), so the 100 CPU minutes and 18 minutes are not met; the flow bench's first place in ``signoff/haskew.toml`` is kept for it (``signoff/parts/flow.toml``)
   * - R47
     - The cell table gave 30,000 cells outside the engines, where the flow counts about 43,000.
     - moderate
     - The measured counts went into the plan, whose cell budget is now one for each lane block and one for the top (R49).
     - pending: the flow bench's cell counts, with part ``logic_one_engine``
   * - R48
     - ``centre_drift`` at sf is 0.0467 UI against 0.05, from the supply sweeps with two hops a lane.
     - moderate
     - The drift trace as a plot, and the centre error at sf taken apart into its terms in the model's notes.
     - row ``centre_drift`` at every corner (met, 0.0467 UI at sf in the CI run on bd81a69); the plot and the split are pending with part ``logic_one_engine``
   * - R49
     - The stock flow costs about 0.3 CPU s a cell, so the 16-lane logic flat would take about 250 CPU minutes.
     - serious
     - The lane logic as two blocks of the stock flow, hardened once and placed 16 times, within 4,100 and 300 cells, and the top within 2,500 outside them.
     - pending parts ``flow`` and ``logic_one_engine``
   * - R50
     - The register block's read multiplexer gathers 2,048 status wires into 5,787 cells, and global routing fails with congestion there.
     - serious
     - Each lane block selects its own registered status word, and the top reads a registered multiplexer of the 16 words.
     - ``hs_rx_lane`` and ``hs_regs`` as built, read data two cycles after the address; routing is pending flow row ``flow_route``
   * - R51
     - A 20-bit time-out compared with its register misses the core period by 0.29 ns at the slow corner.
     - moderate
     - Time-outs count down to zero from the value loaded at the start of their state.
     - pending flow row ``flow_setup``
   * - R52
     - The Budgets table's bench lines lay 33 CPU minutes under what the benches measured on cc359ce, which the plan did not say, so the flow's 45 minutes seemed to fit.
     - moderate
     - The plan says so, and the cuts are made in the decks before the flow joins CI.
     - the README's CPU table against the plan's lines, from the CI run on b42621d: the lane bench within its line here (43.8 CPU minutes), the model bench, the rxclk runs and the deskew bench 9.0, 7.5 and 4.5 CPU minutes over theirs on the faster kind, and the receive path's new capture deck 13.1 (Design failures, CI over the plan's CPU budget)
   * - R53
     - A window that loses an edge leaves the lane where its search stopped, in the crossing, with ``rx_valid`` high again.
     - serious
     - The lane goes back to its code from the window's start, marks ``edge_lost``, keeps a wider reach for its next window and runs the whole-word check there; a lane that fails it keeps ``rx_valid`` low.
     - logic bench case ``supply_step_between_windows`` (7 codes between two windows on a synthetic line)
   * - R54
     - Port buffers add about 1,250 cells to the flow, and 20 minutes of flow stand for up to 100 on the slower kind.
     - moderate
     - The flow within 45 CPU minutes and 15 minutes of wall time with its port buffers, the two blocks as concurrent make jobs.
     - pending part ``flow`` (the flow bench's CPU seconds and wall time)
   * - R55
     - The top's 5,000 cells could not hold the receive sequencer as measured with the register block.
     - moderate
     - The lane's part of the receive sequencing moves into the receive lane block (4,100 cells), and the top's budget becomes 2,500.
     - ``hs_rx_lane`` as built (4,647 cells alone by ``make module-cells``, over its 4,100); the flow's counts are pending part ``logic_one_engine``
   * - R56
     - On sky130hd the top reads no block model at the slow and fast corners, so every path into or out of a block would go untimed.
     - serious
     - The top's configuration appends the block models to both corner lists, and the flow bench fails where a block instance has no model at a corner or an endpoint is unconstrained.
     - pending part ``flow``
   * - R57
     - The core to ck250 transfer inside the transmit lane block is timed only at the block's own run, against ideal clock pins.
     - moderate
     - The transmit lane runs on ck250 alone with a word enable, so the transfer lies at the block's pins, where the top times it.
     - pending flow rows ``flow_setup`` and ``flow_hold``
   * - R58
     - One hardened transmit lane carries one PRBS7 seed, so every lane would train in phase with its neighbours.
     - minor
     - A seed input on the transmit lane block, tied for each instance in the top.
     - ``hs_tx_lane`` as built (170 cells alone); every logic bench case repeats its figures with the seed as an input
   * - R59
     - A fast pad source and stand-in line hid 0.19 UI of the path's duty; sf and ss at -20 C stay untrimmed at +0.1 UI.
     - serious
     - The rxclk bench drives the real path.
     - rxclk bench runs, pending rows
   * - R60
     - The rxclk bench's 10 ps step, reltol 3e-3 and device bypass scattered readings by up to 3.7 ps.
     - serious
     - 5 ps, default tolerance, within 0.2 ps of 2.5 ps.
     - ``make rxclk-steps``
   * - R61
     - The rxclk bench simulated the whole clock path again for every corrector code, 29,247 CPU s, and CI ran past 120 minutes.
     - serious
     - Three decks, each fed with the steady period of the one before.
     - rxclk bench runs, ``make rxclk-steps``
