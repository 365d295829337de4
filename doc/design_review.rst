Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by hand. A second reading of the plan added cases 10 to 15. Nothing in this table was found by simulation unless the last column names a run. Where the part that a case concerns is not built yet, the case stands in ``signoff/pending`` under the key given.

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
     - bench ``rxclk`` (trim by that rule with edges quantised to 12 ps), rows ``duty_after_trim``, logic bench case ``duty_loop_middle``; ``centre_drift`` still to come
   * - 6
     - A search of 4 codes around the old edges after idle finds no edge when the supply moved from 1.71 to 1.89 V during idle.
     - serious
     - On exit the receiver trains again from its held codes.
     - logic bench case ``idle_supply_step``
   * - 7
     - Five benches each rebuilding the 256-code deskew table cost 180 to 340 CPU minutes.
     - serious
     - Only the deskew bench sweeps all codes, in one transient. The lane bench probes nine codes.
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
     - bench ``rxclk`` with exchanged supplies, see the datasheet
   * - 15
     - Before trim the rising eye can overlap two falling runs, and a search upward from code 0 pairs the wrong one, reading -420 ps for +80 ps.
     - serious
     - Take the falling run whose centre is nearest the rising run's centre.
     - logic bench cases ``falling_nearest_plus_80ps`` and ``falling_nearest_minus_80ps``
