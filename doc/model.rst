Statistical model
=================

The model predicts how often each slicer of a lane errs at every sampling phase, so that the logic can train on it and so that we can estimate the timing margin at error rates no transient reaches. It is a Python package, ``haskew.model``, built like a statistical eye from pulse responses. Every parameter it uses at a corner comes from ngspice runs of the blocks at that same corner, made by the model bench itself. Only the periodic jitter and the slicer's voltage noise are assumed, and the bench prints both.

What it takes from transistors
------------------------------

The bench ``model`` (``python3 -m haskew.model``) runs seven short decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and fills one ``CornerParameters`` from them. Sign-off already runs benches side by side on every core, so the bench runs two decks at a time at most, the second only while the machine has a free core, as the deskew bench does: one runner takes the clock deck, the drift deck, the line deck and then the noise, slicer and data decks in that order, and a second takes the next of them whenever a core is free, so that with both runners the clock deck and the small decks take about as long as the drift and line decks. No deck reads another's results, and the bench prints each deck's CPU seconds (``cpu_clock_s`` and so on).

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Parameters
   * - ``data``
     - the serialiser's retiming latches, ``tx_mux2``, ``tx_drv`` with six segments, pads and ``channel3`` to the slicer input, loaded by both slicers; beside it the forwarded clock lane to ``rx_clkrx`` with its spine load
     - rising and falling step responses for each launch phase, both neighbours' crosstalk steps, low and high levels, the victim's delay from its launching clock edge to the transmit pad and to the slicer input, data delay from the forwarded clock's rising edges at the receive pad, clock-based duty distortion of the data (time-interval estimator) and of the forwarded clock, deterministic jitter, the forwarded clock's high time at the receive pad
   * - ``clock``
     - the forwarded clock lane as the lane has it (``tx_mux2`` with its inputs at the rails, ``tx_drv`` with six segments, pads and ``channel1``), ``rx_clkrx`` with its spine, ``rx_deskew`` held at code 128, ``rx_clkbuf`` and both slicer clocks, one window a duty code, each read over its last 1.5 ns; 47 ns at 3 ps a step
     - delay and sampling-clock duty at deskew code 128 for duty code 0, each size bit and the sign bit; each clock path stage's slope at code 128
   * - ``line``
     - ``rx_clkrx`` with its spine from an ideal forwarded clock (50 ohm, 200 fF, 70 ps edges, as in the deskew bench), and ``rx_deskew`` loaded by the clock buffer's input stage, one window a deskew code with the codes rising from code 0, each read over its last 1.5 ns; 59.5 ns at 3 ps a step
     - the line's rising delay and its fall less rise at 20 deskew codes (every 16th code, code 255, and codes 8, 136 and 248), each less its value at code 128
   * - ``drift``
     - the same circuit, its first window alone at code 128, at each end of temperature and supply
     - the delay and the sampling-clock duty at code 128 at -20 and 105 C and at 1.71 and 1.89 V
   * - ``slicer_ramp``, ``slicer``
     - one ``rx_slicer`` with a deserialiser flop on each output
     - offset from a 1 mV-a-cycle ramp, then the sampling instant and aperture from two sweeps of a step against the clock, centred on that offset
   * - ``noise``
     - ``rx_ladder`` at tap 8, and each stage of the clock path alone (``rx_clkrx`` behind its pad, and the line's head, chain stage with a coarse group on its node, and last stage) with its input at its own threshold and its next stage as load, the clock buffer's input stage for the last (no KLU)
     - vref, and each stage's noise integrated from 1 MHz to 20 GHz

The switched-load line's insertion is 6.3 ns at ss at the top code, far longer than a window, so a ck_s rise read soon after a deskew change has crossed part of the line under the old code and blends two codes. The clock path decks therefore read the path in parts, each from its own edges in the window's last 1.5 ns:

.. list-table::
   :header-rows: 1

   * - Part
     - Reading
   * - pad to ck_rx
     - time from each rising pad crossing to the ck_rx rise it causes, and the ck_rx high time, in every window
   * - ck_rx to ck_d
     - the rising and falling delay of the line as the sum over its 66 inverters, each read from edges that entered it after the read span began and left it before the window's end, by the deskew bench's own functions (Deskew line, in the datasheet)
   * - ck_d to ck_s and ckb_s
     - time from a ck_d rise to the ck_s rise and from a ck_d fall to the ckb_s rise, in the clock deck

The delay at a code is the sum of the three rising delays, and the sampling clock's duty error is the ck_rx high time plus the line's and the buffer's falling less rising delays, less one UI. The first ck_s edge after the first pad edge fixes the UI count. The buffer takes 0.72 ns at ff and 1.17 ns at ss (the model bench's clock decks, schematic), more than half a period, so each ck_s rise is paired with the ck_d edge nearest to one such delay before it.

The delay and duty at a deskew code are the clock deck's at code 128, moved by the line's own change from code 128 in the line deck (Clock and line decks, below). A window after a deskew change settles 1.0 ns and one after a change of the duty code alone 2.5 ns. The first window of each deck settles 8.5 ns from the start of the clock while the line fills. The buffer is read in the clock deck alone, which holds code 128 throughout, because the buffer's delay depends on the high and low times of ck_d before each edge, which are uneven while the line follows a deskew change. In the line deck the codes only rise, so that a code change stretches the clock's high and low times and never cuts them (Design failures, Clock buffer fault read as a crash). The line settles longer than the deskew bench's 0.75 ns because of the carries at ss (Design failures, Clock buffer read while the line followed a code). The clock and drift decks hold the forwarded clock's mux output ck_q at 0 V while the transient's operating point is found, because gmin stepping leaves it part way between the rails at ff (Design failures, Clock deck's operating point at ff), and every clock path deck starts its forwarded clock after 1 ns. The clock and drift decks run at 3 ps a time step (Time step of the clock decks, below) and the line deck at 5 ps (Clock and line decks, below).

The steps of the serialiser ahead of its retiming latches are left out, because their dividers cost most of a run and their outputs are static for a whole half period at the mux. The data run holds both slicers in reset as a load, because a clocked slicer's kickback is not part of a step response.

Neighbour steps come from 50-ohm bench sources with 60 ps edges, as in the lane bench. The model launches each neighbour with the victim's edge at the transmit pad, measured in the data run at its own corner. Its response is cut the victim's flight time (transmit pad to slicer input) after its own source edge and placed at the victim's bit start. The bench prints the two delays as ``launch_delay_ps`` and ``arrival_ps``.

The statistical eye
-------------------

Time is sampled every 1 ps, and a bit starts where the settled steps cross vref at the slicer input. Because an SST driver's rising and falling edges differ, the victim is not one pulse response. We take the level at each sampling phase for every pattern of eight bits (one after the cursor, six before it) as the sum of the rising or falling step of each transition, which is exact as long as a step has settled within six UI and the transmitter adds steps like a linear circuit. It does not quite: a transition that ends a single bit crosses vref earlier than the settled steps put together say, by 11.0 ps rising and 17.4 ps falling at fs, while after two bits alike it crosses as a settled step does. The data run's repetitions hold six such transitions, both directions at both launch phases, and the model moves the step of every transition that ends a single bit by their mean shift from the settled step (``single_shift_rise_ps``, ``single_shift_fall_ps``), in the bathtub and in the model eye alike. Each neighbour is linear (a bench source into a linear channel), so its cursors come from its pulse response and their two-point distributions are convolved, then the two neighbours are convolved together. The slicer's aperture is applied as a moving average over the aperture time, and its offset moves the threshold from vref.

For each phase the error probability is the mean over patterns and crosstalk outcomes of the Gaussian tail beyond the threshold, with the assumed voltage noise. That curve is then convolved in time with the sampling jitter: a Gaussian of the random jitter, the sinusoid of the periodic jitter, and a dual Dirac of the clock-based duty distortion that the data carries and the forwarded clock does not. Deterministic jitter from intersymbol interference needs no term of its own, because the patterns already carry it. The bathtub is that curve over one UI, and ``margin_ui`` is its widest opening at 1e-12, the smaller of the two slicers'.

The two slicers are one cell with one offset at a corner, and the falling slicer's extra delay and duty are in the link table's ``duty_ps`` and ``dcc_ps``, so the two bathtubs are the same curve.

.. list-table:: Jitter and noise in the estimate
   :header-rows: 1

   * - Term
     - Source
   * - random jitter ``sigma_rj_ps``
     - the stages of the clock path added in quadrature, each stage's noise over its slope in the clock run at deskew code 128 (the receiver's noise referred to the pad over the pad's slope, every stage of the line its output noise over its output slope, the chain stage 68 times); a slope is the mean of its rising edges' mean and its falling edges' mean in the window (Design failures, Stage slopes tilted by the window's mix of edges); the clock buffer is not in it, because its DC transfer snaps through mid-rail and leaves no operating point for a .noise run
   * - periodic jitter ``pj_pp_ps``
     - assumed, 10 ps peak-to-peak, the figure budgeted for supply-borne jitter on the sampling clock
   * - duty distortion ``residual_dcd_ps``
     - data less forwarded clock, both from the data run
   * - voltage noise ``sigma_noise_mv``
     - assumed, 2 mV, for the slicer's own noise, which a .noise run of a clocked comparator can't give

A rate from the model is an estimate that rests on these terms.

The link table
--------------

The bench writes ``link_table.txt`` (see ``haskew/link_table.py``) in its run folder for the logic bench. ``delay_ps`` holds the clock path delay at all 256 codes, interpolated linearly between the measured codes, plus the slicer's sampling instant after its clock crossing. ``dcc_ps`` is built from the six bit weights, indexed by ``dcc[5:0]`` with dcc5 the sign. A code's size bits add their measured weights with dcc5 low, and with dcc5 high the same weights are subtracted from the sign bit's own step, so the negative side mirrors the positive one. The corrector moves ck_s as well as ckb_s, so ``dcc_rise_ps`` holds the move of ck_s by duty code, which times the rising slicer (and through it the falling one). With dcc5 low each size bit moves ck_s by its measured rise weight and ckb_s by that plus its duty weight. With dcc5 high the two swap, so the size bits move ck_s by their ckb_s weights, on top of the sign bit's own step. At tt the weight of dcc3 is 10.7 ps on ck_s and 45.4 ps on ckb_s, and a short deck at deskew code 99 read ck_s 45.2 ps later at duty code 40 (-8 steps) than at duty code 0 against 45.4 ps predicted. ``duty_ps`` holds the sampling clock's duty error at duty code 0 for all 256 deskew codes, measured at the same codes as the delay and interpolated between them in the same way.

Every time in the table is taken from the forwarded clock's rising edges at the receive pad and the points one UI after them. The clock deck drives its pad through the forwarded clock lane itself, from ``ck1g`` through ``tx_mux2`` and ``tx_drv``, so the receiver sees the lane's own pad duty and edges. That clock is not high for half its period: at the receive pad it is high for 492 ps at tt, 489 ps at ss and 482 ps at fs, because the driver's rising and falling edges differ. A falling pad edge therefore lies no whole UI from a rising one, and a time taken from the nearest edge of either polarity moves by half that difference. ``delay_ps`` is the time from a rising pad crossing to the ck_s rise, summed over the parts of the clock path, and ``data_delay_ps`` is the mean vref crossing of the data run's settled steps, each taken from the nearest point of the rising edges' one-UI grid. The data run carries the same forwarded clock lane beside the data, and the bench prints its pad high time (``pad_high_ps``) and the clock run's less it (``pad_mismatch_ps``). A mismatch over 5 ps fails the bench, because it means the two runs are not timed from the same clock.

The drift coefficients come from code 128 at the two ends of each sweep, with the receiving die's supply moved and the transmitting die's held. ``drift_per_k`` and ``drift_per_mv`` scale the whole delay, and ``duty_drift_ps_per_k`` and ``duty_drift_ps_per_mv`` move the duty error at every code by the same number of picoseconds.

The model eye for the lane
--------------------------

``haskew.model.link.model_eye`` gives the eye width at vref (UI) and the height about vref (mV, twice the smaller distance from vref to the inner eye edges). It superposes the measured rising and falling steps of each launch phase over the pattern that the lane sends (PRBS7 with neighbours carrying PRBS7 rolled by 41 and 83 bits, 8 bits of lead-in and 254 compared), adds both neighbours' crosstalk the same way, and measures it with ``haskew.eye``. It carries deterministic jitter and duty distortion and no random noise, because an ngspice transient has none. The lane bench passes its own pattern, lead-in and count to it, and a unit test holds the defaults equal to the lane's.

Sampling point against the transistor lane
------------------------------------------

Width and height alone prove little here, because on this channel an ideal square wave at the transmitter's rails lands within 20% of the transistor eye at every corner. So the lane bench also holds where each slicer samples against where the model says it samples, at the codes that the logic trained on the model. ``haskew.sampling`` gives each slicer's offset from the centre of the eye that it samples, in UI, positive when it samples late.

In the transistor lane the sampling instants are the rising mid-rail crossings of ck_s (rising slicer) and ckb_s (falling slicer) over the compared bits, each plus the slicer's own sampling instant after its clock crossing from the slicer run. The vref crossings at the slicer input are folded on two UI about the slicer's mean sampling phase. The two widest gaps between them are the eyes of the two bits of a period, and the one whose middle lies nearer the sampling phase is the slicer's own, so each slicer is held against the eye of its own bits. They differ when the data carries duty distortion.

The model's offsets come from the link table at the trained codes. The rising slicer samples ``delay_ps[dsk] + dcc_rise_ps[dcc] - data_delay_ps`` into its bit and the falling slicer one UI later plus ``duty_ps[dsk]`` and ``dcc_ps[dcc]``, each against the middle of the phases of its bathtub below 1e-12, the same centre that the drift sweeps use.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``lane_sampling_rise_ui``, ``lane_sampling_fall_ui``
     - each slicer's offset from its eye centre in the transistor lane
   * - ``model_sampling_rise_ui``, ``model_sampling_fall_ui``
     - the same that the model predicts at the same codes
   * - ``model_sampling_ui``
     - the larger of the two slicers' differences, model less lane, taken within half a UI and as an absolute value, judged at most 0.05 UI at every corner by the project's own row ``model_sampling``

The lane bench also prints what the training's bathtub assumes: ``sigma_rj_ps`` (random jitter, one sigma), ``pj_pp_ps`` (periodic jitter, peak to peak), ``sigma_noise_mv`` (the slicer's voltage noise, one sigma) and ``residual_dcd_ps`` (the data's duty distortion that the forwarded clock does not carry), with each block deck's CPU seconds.

Because the logic trains on the model, the model's own offsets stay within a code step of zero, so the row in effect holds the lane's offsets at the codes that the model chose. At fs we split the difference into the eye centre and the sampling clocks, each timed from the forwarded clock's rising pad edges modulo one UI, from the lane bench's records and link table (``signoff sim signoff/haskew.toml lane --corner fs``, schematic). The first column is the model as it was, the second has the clock deck and the data delay of The link table above, and the third adds the single-bit shift of The statistical eye.

.. list-table::
   :header-rows: 1

   * - Figure at fs
     - 1e9e6dd
     - 57f8561
     - db7e877
   * - trained deskew and duty codes
     - 119, 10
     - 118, 9
     - 117, 9
   * - ``data_delay_ps``
     - 19.2
     - 9.9
     - 9.9
   * - model eye centre after the bit start (ps)
     - 251.5
     - 251.5
     - 243.0
   * - model eye centre after the rising pad edge (ps)
     - 270.7
     - 261.4
     - 252.9
   * - lane eye centre after the rising pad edge, bits launched with the rising and with the falling edge (ps)
     - 250.5, 256.7
     - 250.3, 256.6
     - 250.3, 256.6
   * - ck_s after the rising pad edge, lane and model (ps)
     - 279.1, 246.9
     - 270.0, 240.3
     - 262.0, 232.6
   * - ckb_s after the rising pad edge less one UI, lane and model (ps)
     - 283.0, 247.9
     - 269.3, 237.2
     - 261.6, 229.5
   * - ``lane_sampling_rise_ui``, ``lane_sampling_fall_ui``
     - 0.0828, 0.1031
     - 0.0647, 0.0756
     - 0.0484, 0.0604
   * - ``model_sampling_rise_ui``, ``model_sampling_fall_ui``
     - -0.0104, -0.0085
     - -0.0052, -0.0115
     - -0.0037, -0.0099
   * - ``model_sampling_ui``
     - 0.1116
     - 0.0871
     - 0.0703
   * - ``model_width_error_pct``
     - 3.54
     - 3.56
     - 0.25

The model's eye centre sat 14 to 20 ps after the lane's. Three causes were looked at. The first was the data delay, taken from the nearest pad edge of either polarity while the pad is high for 482 ps, which put the bit start 9.2 ps late. The second was the error table's centre. Rising against falling steps and vref against mid-swing are no cause, because both the lane and the model time the data at vref and the model's steps rise and fall apart. The superposed settled steps, though, missed the earlier crossings of transitions that end a single bit, which set the eye's right edge, so the centre sat 8.5 ps late. The third candidate, two centres of different kinds, is not a cause. The lane's centre is the middle of the widest gap between vref crossings, and the model's is the middle of the phases below 1e-12, which at fs lies within 0.5 ps of the middle of the phases where the voltage alone errs (no timing jitter). With both mends the model's centre lies 3.7 ps before the lane's eye of the bits launched with the falling edge, which the rising slicer samples here, and 2.6 ps after the eye that the falling slicer samples. The two eyes are 6.3 ps apart in the lane, because the data's falling transitions come 11.4 ps earlier after a falling clock edge than after a rising one, and the model keeps one bathtub for both at their mean.

What is left is the sampling clocks. The lane's ck_s and ckb_s come 29.4 and 32.2 ps later after the rising pad edge than the table puts them. Most of that is the lane deck's own 20 ps step with ``reltol=3e-3``. The clock path alone at code 128 read ck_s 9.9 ps late at 10 ps a step against 1 ps at tt (Time step of the clock decks, below), and an earlier deck at code 99 read another 16.5 ps between 20 ps with that tolerance and 10 ps with the default (Design failures, The duty corrector moves ck_s too). The lane deck's step is not changed here.

At ss the same lane bench on db7e877 met the row. Before the mends the CI run on e0348ab had read the lane 0.098 and 0.102 UI late against -0.002 and 0.003 predicted (0.100 UI).

.. list-table::
   :header-rows: 1

   * - Figure at ss, db7e877
     - Value
   * - trained deskew and duty codes
     - 127, 36 (-4 steps)
   * - ``data_delay_ps``, model eye centre after the bit start (ps)
     - 18.0, 240.0
   * - single-bit shift, rising and falling (ps)
     - -14.2, -24.3
   * - model eye centre after the rising pad edge (ps)
     - 258.0
   * - lane eye centre after the rising pad edge, bits launched with the rising and with the falling edge (ps)
     - 257.2, 260.4
   * - ck_s after the rising pad edge, lane and model (ps)
     - 250.0, 224.6
   * - ckb_s after the rising pad edge less one UI, lane and model (ps)
     - 251.7, 229.4
   * - ``lane_sampling_rise_ui``, ``lane_sampling_fall_ui``
     - 0.0484, 0.0581
   * - ``model_sampling_rise_ui``, ``model_sampling_fall_ui``
     - 0.0024, 0.0120
   * - ``model_sampling_ui``
     - 0.0461
   * - ``model_width_error_pct``, ``model_height_error_pct``
     - 0.39, 0.30
   * - forwarded clock's pad high time, data run, and the clock run's less it (ps)
     - 488.5, +0.9

The eye centres agree within 2.4 ps, and the 22 to 25 ps left lies again between the lane's sampling clocks and the table's.

Training the lane on the model
------------------------------

The lane bench runs the same block decks at its corner but the drift deck, whose coefficients a training from reset at the corner does not use, builds the same link table with no drift coefficients (NaN, which the drift sweeps refuse) and hands it to the logic's testbench for one training case (``haskew.logic.train``). All 16 lanes train from reset with the register defaults (40000 training words) and the fixed seed 1, and each lane's bit flips come from the table. Lane 0 has no package skew, like the transistor lane, and its final deskew and duty codes are the ones the transistor lane is run with. The bench prints them with lane 0's four edges, ``ui_codes`` and failure bits. A lane that ends with ``no_eye``, ``duty_out_of_range`` or a time-out, or a receiver that does not reach the data state, stops the bench with the reason. No other way of choosing codes is left in the bench.

``doc/training_tt.png`` shows lane 0's codes during training on the tt model, drawn by the lane bench at tt in the fresh-clone CI run on a50fd9c. The deskew code walks up from 0 over the whole range, the duty loop then steps the corrector while the four edges are measured again within 8 codes, and the deskew code finally settles between both centres. The receiver then waits for the end of the transmitter's training words.

.. image:: training_tt.png

Drift sweeps
------------

Once the link table is written, the bench hands it to the logic's drift runner (``haskew.logic.drift_sweeps``) together with the corner's temperature and receiving-die supply. The runner makes four cases of the Verilator testbench, one from each end of the temperature sweep (-20 and 105 C, 1 C per ms) and of the supply sweep (1.71 and 1.89 V, 5 mV per ms). In each, the clock path is first scaled to the starting end with the table's drift coefficients, and all 16 lanes train there from reset with package skews spread over 20 ps either way. The clock path then moves by one recentre period's drift (0.25 ms) a window until it reaches the other end, which takes 500 windows for temperature and 144 for supply. Windows have the default 1300 words with 100 data words between them. A continuous user stream runs through every window and is compared as whole 256-bit words.

After every window and every drift step the testbench takes each lane's rising and falling sampling instants and their circular distance from the eye centres of the table's two bathtubs (the middle of the phases below 1e-12). The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``centre_error_ui``
     - the largest of those distances over the four sweeps, every lane and both slicers, judged by ``centre_drift``
   * - ``centre_error_rise_ui``, ``centre_error_fall_ui``
     - the same for each slicer alone
   * - ``drift_hops``
     - one-UI hops taken by all lanes in the four sweeps
   * - ``drift_words``
     - user words compared in the four sweeps
   * - ``drift_failures``
     - failed checks other than the centre check (reaching the data state, every drift step and window taken, the stream whole, each checker's count equal to the errors injected on its slicer), judged at 0 by the project's own row ``drift_stream_failures``

A line for each sweep gives its own figures and lists any failed check. A sweep whose lanes never reach the data state is never sampled, and the testbench then reads a distance of zero. One that stops before its last drift step is sampled over only part of its drift. The bench counts either as 0.5 UI from centre, the largest distance there is, and says so, so that a link that never trains or fails on the way fails ``centre_drift`` rather than meeting it.

The clock path's delay and its duty error both drift in these cases. The testbench scales the whole delay table by one factor and adds one duty shift to the duty at every code, both taken at code 128 (``scale PPB DUTY_FS`` at the start end, ``drift STEP_PPB WINDOWS HALF DUTY_STEP_FS`` for each window's step). The falling slicer samples with the duty of the lane's present deskew code, so a hop or a re-centring also meets the line's own duty change over the codes it crosses. The corrector's table and the bathtubs stay as measured at the corner.

Time step of the clock decks
----------------------------

The clock path's delay is held to a step test: a short deck of the clock path (the drift deck's single window at deskew code 128, 9.6 ns) must put ck_s within 2 ps of the same deck at 1 ps, with ngspice's default tolerance, at tt and ss. The decks were run with the forwarded clock lane at the pad, the clock deck's options (KLU, device bypass) and sign-off's HSPICE compatibility mode, each alone on a core. A 10 ps step, which the clock decks used before, puts ck_s 9.95 ps late at tt and 8.34 ps late at ss. The coarsest step that passes at both is 3 ps, which both clock decks now use. The duty (ckb_s rise less ck_s rise less one UI) moves by less than 0.7 ps between any two of these steps.

.. list-table::
   :header-rows: 1

   * - Step
     - ck_s less the 1 ps run, tt (ps)
     - CPU s, tt
     - ck_s less the 1 ps run, ss (ps)
     - CPU s, ss
   * - 1 ps
     - 0
     - 125.9
     - 0
     - 121.8
   * - 3 ps
     - +1.46
     - 47.6
     - +1.24
     - 45.7
   * - 4 ps
     - +2.32
     - 36.2
     - +1.96
     - 41.7
   * - 10 ps
     - +9.95
     - 18.9
     - +8.34
     - 15.3

Without the compatibility mode, a first set of the same decks with the bench clock at the pad read alike: 10 ps was 9.10 ps late at tt and 6.84 ps at ss, 4 ps 2.25 ps at tt, and ``reltol=1e-4`` or ``trtol=1`` at 10 ps still left 3.7 and 4.4 ps at tt for more CPU time than 3 ps. At fs the whole clock deck took 549 CPU s at 3 ps in the lane bench on 57f8561, against 215 at 10 ps on 1e9e6dd, and at ss 618 CPU s on db7e877, where the lane bench's block decks took 714 CPU s in all. The model bench at fs on db7e877 took 188 CPU s with the drift deck at 3 ps (127 CPU s), its other five decks copied from the lane bench's run of the same decks, so that a bench that runs them all itself would take about 790 CPU s.

Clock deck read in parts
------------------------

The clock deck read in parts was checked against the deck with whole-insertion windows, which waited 7.8 ns after every deskew change and read one ck_s rise. Each corner ran ``signoff sim signoff/haskew.toml model --corner CORNER`` on the schematic, and its link table was compared with that of the earlier deck at the same corner (the model bench at ff on 5f18250, and the CI run on e18ef68 at the other corners, whose clock deck differs only in its quiet start). The table gives the largest difference at any code.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay_ps`` (ps)
     - ``duty_ps`` (ps)
     - ``dcc_rise_ps`` (ps)
     - ``dcc_ps`` (ps)
     - ``cpu_clock_s``, in parts
     - ``cpu_clock_s``, before
   * - tt
     - 0.16
     - 0.21
     - 0.39
     - 0.58
     - 478
     - 993
   * - ss
     - 0.40
     - 0.82
     - 0.54
     - 0.74
     - 475
     - 981
   * - ff
     - 0.25
     - 0.26
     - 0.10
     - 0.10
     - 474
     - 885
   * - sf
     - 0.88
     - 0.56
     - 0.58
     - 0.36
     - 375
     - 872
   * - fs
     - 0.18
     - 0.48
     - 0.89
     - 0.51
     - 390
     - 887

The whole insertion is the same at every code, with no UI gained or lost. The largest delay and duty differences at ss and sf lie at code 0, whose window follows the jump down from code 128. The delay's drift coefficients moved by less than 5e-7 a kelvin and 2e-7 a millivolt, and the duty's by up to 3.4 fs a kelvin and 0.6 fs a millivolt (both at ss). The drift sweeps' worst centre errors were 0.0398, 0.0402, 0.0298, 0.0448 and 0.0345 UI at tt, ss, ff, sf and fs (0.0396, 0.0406, 0.0309, 0.0461 and 0.0386 before), with no failed check. The lane bench at tt (``signoff sim signoff/haskew.toml lane --corner tt``, schematic) trained on the new table to deskew code 95 and duty code 37 and sent 254 bits with no error on either slicer, with ``model_sampling_ui`` at 0.0091 (0.0100 in the CI run on e18ef68). Its clock deck took 435 CPU s (879 before) and the whole bench 1253 (1803). The deck's windows end at 93.5 ns against 205.2 ns before. The new runs shared the machine with four other ngspice runs of ours and the earlier ones with the rest of CI, so their CPU seconds compare only roughly.

Clock and line decks
--------------------

The clock path is run as two decks. The clock deck holds deskew code 128 and steps the duty codes, so the clock buffer is read at a steady code, and the line deck steps the deskew codes through the clock receiver and the line alone. The whole path costs about one and a half times as much CPU a nanosecond as the receiver and the line (the first 30 ns of the tt clock deck, 64 CPU s, against 34 CPU s without the forwarded clock lane, the clock buffer and the slicers, each alone on a core), and the clock deck's windows now end at 46 ns against 93.5 ns.

The line read from an ideal forwarded clock was first checked against the line inside the whole clock deck, at the same 20 deskew codes. A scratch script ran the line deck at tt and ss and read both decks' lines with the clock deck's own reader, taking each code's rising delay and its fall less rise less their values at code 128 (the whole clock deck from the CI run on 174efd7). At 3 ps a step the line deck's changes agree within 0.27 ps (delay) and 0.26 ps (fall less rise) at tt and 0.41 and 0.69 ps at ss, and its absolute line delay at code 128 within 0.4 ps. A 5 ps step left 1.30 ps and 0.60 ps at ss, and 10 ps with reltol 3e-3 left 1.98 ps at tt, so the line deck keeps the clock decks' 3 ps step.

Each corner then ran ``signoff sim signoff/haskew.toml model --corner CORNER`` on the two decks (the working tree that became abd1378, schematic), and its link table was compared with that of the CI run on 174efd7. The table gives the largest difference at any code, and each run's CPU seconds. The runs shared the machine with up to nine other ngspice runs, and their data deck, which did not change, took 0.7 to 1.7 times as long as in the CI run, so their CPU seconds compare only roughly.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay_ps`` (ps)
     - ``duty_ps`` (ps)
     - ``dcc_rise_ps`` (ps)
     - ``dcc_ps`` (ps)
     - ``cpu_clock_s`` and ``cpu_line_s``
     - ``cpu_clock_s`` before
     - ``cpu_data_s``, now and before
     - worst centre error (UI), now and before
   * - tt
     - 0.34
     - 0.34
     - 0.29
     - 0.29
     - 206 and 101
     - 319
     - 28.1 and 18.1
     - 0.0416 and 0.0421
   * - ss
     - 0.36
     - 0.74
     - 0.40
     - 0.38
     - 204 and 101
     - 315
     - 29.8 and 14.5
     - 0.0494 and 0.0482
   * - ff
     - 0.20
     - 0.21
     - 0.10
     - 0.17
     - 164 and 132
     - 322
     - 20.4 and 21.4
     - 0.0320 and 0.0349
   * - sf
     - 0.40
     - 0.43
     - 0.23
     - 0.14
     - 201 and 104
     - 313
     - 29.7 and 17.6
     - 0.0466 and 0.0483
   * - fs
     - 0.20
     - 0.33
     - 0.28
     - 0.15
     - 157 and 121
     - 309
     - 14.9 and 16.1
     - 0.0348 and 0.0341

No drift sweep failed a check, and ``margin_ui`` was unchanged at every corner. At ff and fs, where the data deck ran at about its speed in the CI run, the two decks took 296 and 278 CPU s against 322 and 309 for the one, so the saving is nearer a tenth than the half that the decks' lengths suggest: the line deck is 59.5 ns long, with its own filling of the line, and the clock deck keeps its 9 ns of quiet and its 8.5 ns first window. The worst centre errors moved by up to 0.0029 UI, about a third of a deskew code at ss, as the small changes of the tables moved the trained codes.

Three later cuts shortened the decks. Each was tried on copies of one corner's decks run side by side on the machine, so that both saw the same load, because the CPU time of one deck moved by up to a third with the load in these runs.

- The clock and drift decks start the forwarded clock after 1 ns in place of 9 ns, with ck_q held at 0 V for the operating point (Design failures, Clock deck's operating point at ff). At ff the clock deck took 130.8 CPU s against 146.8 and the drift deck 85.6 against 126.9.
- A window after a duty change settles 2.5 ns in place of 3.0 ns. Two clock decks at ss, the slowest buffer, built by a scratch script from the ss run's header with each settling, read every duty code's duty within 0.13 ps and its ck_s rise within 0.09 ps of each other, in 87.2 against 101.1 CPU s. With 2.0 ns the duty at code 32 moved by 2.5 ps and the rise by 2.5 ps, so 2.5 ns was kept.
- The line deck runs at 5 ps in place of 3 ps. The earlier check above had kept 3 ps, because a 5 ps step read 1.30 ps off the line inside the whole clock deck at ss. Here the line deck of the model bench at ss (``signoff sim signoff/haskew.toml model --corner ss`` on the working tree, schematic) was run again at 3 and at 4 ps by hand: the 5 ps changes from code 128 came within 1.24 ps of the 3 ps ones and the 4 ps within 0.87 ps, both largest at code 0 and 16, against a range of 1756 ps, and within 0.2 ps from code 80 to code 176; fall less rise came within 0.43 ps. Pairs built from the tt lane bench's line deck, at tt and with the ss models written into its header by hand, read 0.38 and 0.51 ps at tt and 1.23 and 0.39 ps at ss, and took 59.3 and 59.6 CPU s at 5 ps against 83.0 and 96.6 at 3 ps, each pair side by side. The 5 ps deck has 12,667 time points against 20,523 at 3 ps and 15,869 at 4 ps. The clock deck, which pins the delay at code 128, keeps 3 ps, so the comparison of the clock decks' step below still holds at that code; at the ends of the range the line adds up to about 1.2 ps (0.0025 UI) to it.

Planted fault
-------------

``tests/faults/clkbuf_sizing.patch`` leaves the pfet of the ckb_s output driver in ``rx_clkbuf`` at the symbol's default width of 1 um, a quarter of the 4 um of its twin on ck_s. The rising edge of ckb_s, which clocks the falling slicer, comes late, so the sampling clock's duty error grows. Its ``[[fault]]`` entry remakes the netlists and the layout and reruns the own row ``duty_after_trim_sf_0p1`` of the rxclk bench, because a model run under the fault set the length of the CI's fault phase. The model shows the fault too, at sf, where the own row ``centre_drift_sf`` holds the locked row ``centre_drift`` alone, and the runs below give its figures. The runs below were made with ``signoff sim signoff/haskew.toml model --corner CORNER`` on a patched copy of commit 2b00ce7 at tt and of effc82e at the other corners. With the good buffer the same bench at tt on d88234e read a duty error of 37.9 ps and a centre error of 0.029 UI.

.. list-table::
   :header-rows: 1

   * - Figure, faulty buffer
     - tt
     - ss
     - ff
     - sf
     - fs
   * - duty error at duty code 0 (ps)
     - 169.7
     - 177.6
     - 155.1
     - 287.9
     - 82.3
   * - duty corrector span (ps)
     - 288.0
     - 334.4
     - 230.5
     - 317.7
     - 244.4
   * - centre error (UI)
     - 0.0396
     - 0.0310
     - 0.0464
     - 0.5
     - 0.0319
   * - failed checks in the drift sweeps
     - 0
     - 0
     - 0
     - 20
     - 0
   * - CPU seconds
     - 1505
     - 1317
     - 1915
     - 1437
     - 1396

The fault is caught at sf only. There the duty error reaches 288 ps, more than half a UI and more than the corrector can take out on one side, no drift sweep reaches data (20 failed checks), and the centre error counts as 0.5 UI. At the other corners the duty loop trims most of the error away and the centre error stays inside the row's 0.05 UI, at ff with 0.046 UI. A pfet at the kit's minimum width of 0.42 um stops ckb_s from crossing mid-rail at tt, so the clock run fails and the bench exits without figures, which is no catch.

Results
-------

All figures are from the schematic. The model's figures are estimates from the model built on that corner's block runs, each printed by ``signoff sim signoff/haskew.toml model --corner CORNER`` on commit 2bad8ee, each corner in a copy of the tree. The drift coefficients are fractions of the clock path delay at code 128, per kelvin and per millivolt of the receiving die's supply. CPU seconds include ngspice and the model. They were measured on a machine shared with other runs and vary with its load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - sf
     - fs
   * - margin at 1e-12 (UI)
     - 0.928
     - 0.906
     - 0.912
     - 0.884
   * - random jitter, sigma (ps)
     - 0.66
     - 0.38
     - 0.71
     - 0.62
   * - periodic jitter, assumed (ps pp)
     - 10.0
     - 10.0
     - 10.0
     - 10.0
   * - duty distortion not in the forwarded clock (ps pp)
     - 9.57
     - 16.2
     - 14.6
     - 10.8
   * - deterministic jitter of the data edges (ps pp)
     - 23.1
     - 26.9
     - 17.7
     - 51.7
   * - voltage noise, assumed (mV)
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - slicer offset (mV)
     - 3.96
     - 7.96
     - 4.07
     - 3.75
   * - slicer aperture (ps)
     - 52.0
     - 40.0
     - 52.0
     - 52.0
   * - sampling instant after the clock crossing (ps)
     - 18.6
     - 4.45
     - 18.6
     - 18.5
   * - model eye width (UI)
     - 0.976
     - 0.955
     - 0.955
     - 0.927
   * - model eye height (mV)
     - 1504.7
     - 1674.0
     - 1422.9
     - 1217.9
   * - clock path delay at code 0 (ps)
     - 1637.7
     - 1290.2
     - 1793.1
     - 1606.1
   * - deskew range (ps)
     - 1340.8
     - 792.7
     - 1537.3
     - 1213.1
   * - data delay from the forwarded clock (ps)
     - 13.3
     - 9.07
     - 11.1
     - 19.1
   * - duty error at code 0 (ps)
     - 23.6
     - 13.5
     - 87.7
     - -31.0
   * - correction for the forwarded clock's own edges (ps)
     - -6.5
     - -13.2
     - +2.4
     - -27.0
   * - duty in the link table (ps)
     - 17.0
     - 0.3
     - 90.1
     - -58.0
   * - duty corrector span (ps)
     - 270.4
     - 224.3
     - 296.8
     - 252.7
   * - drift per kelvin
     - 0.0057 %
     - 0.0272 %
     - -0.0301 %
     - 0.0306 %
   * - drift per millivolt
     - -0.0846 %
     - -0.0905 %
     - -0.0871 %
     - -0.0774 %
   * - centre error over the drift sweeps (UI)
     - 0.0235
     - 0.5 (two sweeps lost lanes)
     - 0.0370
     - 0.0277
   * - rising and falling slicer alone (UI)
     - 0.0205, 0.0235
     - 0.5, 0.5
     - 0.0345, 0.0370
     - 0.0227, 0.0277
   * - hops in the four sweeps
     - 2
     - 10
     - 16
     - 14
   * - user words compared
     - 129604
     - 113902
     - 129604
     - 129604
   * - failed checks in the drift sweeps
     - 0
     - 5
     - 0
     - 0
   * - CPU seconds with the drift sweeps
     - 255
     - 272
     - 196
     - 221

The table above comes from the first deskew line, which lost the clock at ss from code 176 up and held under two UIs at ff. With the interpolating line (``signoff sim ... model`` at each corner on the working tree, with the line's output pfet at 3.2 um at ss and ff and at 4.2 um, as in the product, at tt, sf and fs) the bench runs at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - centre error, worse slicer (UI), row at most 0.05
     - 0.0277
     - 0.0306
     - 0.0231
     - 0.0345
     - 0.0246
   * - failed checks in the drift sweeps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - margin at 1e-12 (UI)
     - 0.932
     - 0.926
     - 0.906
     - 0.914
     - 0.884
   * - random jitter (ps, one sigma)
     - 0.60
     - 0.92
     - 0.38
     - 0.65
     - 0.52
   * - clock path at code 0 (ps)
     - 1460
     - 1899
     - 1153
     - 1604
     - 1427
   * - deskew range (ps)
     - 2047
     - 2576
     - 1634
     - 2236
     - 2010

No drift sweep hops with this line, because the trained eye lies far enough from both ends of the range at every corner.

Some of these figures say something about the design itself. With the first line the clock path hardly moved with temperature (0.006 %/K at tt, -0.03 %/K at sf), because that line's loads were MIM capacitors; with the interpolating line it moves by -0.009 to 0.052 %/K. It moves by 0.077 to 0.091 % a millivolt of the receiving die's supply, so supply is the drift that the re-centring has to follow. The duty error of the sampling clock at duty code 0 is 88 ps at sf and -31 ps at fs, which the corrector's span covers.

The drift sweeps hold both slicers within 0.05 UI of their centres at tt, sf and fs, with the supply sweep from 1.89 V the worst at each of them. Only the supply sweeps hop. At tt two lanes trained at 1.71 V took the upper eye and hopped down once each, and at sf and fs the sweep from 1.71 V took 16 and 14 hops. The temperature sweeps move the clock path by less than 4% and never hop. At ff the sweeps failed with the first line, whose range of 793 ps at 1.89 V held less than two UIs, so lanes hopped in the first window and then reported ``no_eye``. The plan asks for at least 1050 ps of range at ff for this reason, and the interpolating line has 1634 ps there.

The lane bench compares the model eye with the transistor eye at each corner, and ``doc/datasheet.rst`` gives the figures.

With the decks run one at a time, the clock deck described above, the line's duty by code and its drift, the corrector's move of ck_s and the neighbours launched at the victim's transmit edge, the two benches were run at tt only, on the schematic, as ``signoff sim signoff/haskew.toml model --corner tt`` and ``signoff sim signoff/haskew.toml lane --corner tt``, both on commit 66686e2. The other corners were not run.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - model bench CPU seconds in all
     - 770
   * - of it the decks: noise, slicer ramp, slicer, data, clock, drift
     - 119, 8, 19, 41, 306, 104
   * - centre error over the drift sweeps, worse slicer (UI)
     - 0.0258 (supply sweep from 1.89 V, rising slicer)
   * - failed checks in the drift sweeps
     - 0
   * - duty drift (ps a kelvin, ps a millivolt)
     - -0.108, -0.188
   * - spread of the line's own duty over the 256 codes (ps)
     - 3.6
   * - victim's launch to the transmit pad and to the slicer input (ps)
     - 563, 610
   * - lane's trained deskew and duty codes
     - 94, 39 (-7 steps)
   * - sampling offset, rising slicer, lane and model (UI)
     - 0.080, -0.008
   * - sampling offset, falling slicer, lane and model (UI)
     - 0.053, -0.007
   * - ``model_sampling`` (UI), row at most 0.05
     - 0.0882, missed

Run one at a time at tt with nothing else of ours beside them, the present clock deck (20 ps a step, 6.5 ns windows, 184 ns) took 335 CPU s, the same deck at 10 ps 451, and the new deck at 10 ps (121 ns) 302. Against the deck as it was, the new one saves 33 CPU s, and against the same deck at the same step 149 (33%). Read at 10 ps, the new deck's delays are within 0.013 ps of the old windows' at every code and its duties within 0.19 ps (0.09 ps but for code 16 and duty code 16). The drift deck took 178 CPU s before (two 6.5 ns windows at each end, 20 ps) and 115 now (one window at 10 ps). The noise deck, at 119 CPU s, is now the second largest, because of the DC sweeps that sign-off's compatibility mode slows.

``model_sampling`` misses at tt. The lane's ck_s rises about 30 ps later after its pad crossing than the link table puts it. Short decks of the clock path at code 99 gave 16.5 ps of that to the lane deck's 20 ps time step with ``reltol=3e-3`` and 5.8 ps to the deserialiser's load on ck_s, which the clock deck leaves out. The lane's forwarded clock is high for 506.9 ps and low for 493.4 ps at its pad, where the clock deck's bench clock is even, so a delay taken from pad edges of either polarity can differ by up to 7 ps. The eyes themselves agree: over the second half of the run the lane's eye centre lies 263.6 ps after a pad edge and the model's 264.8 ps. Before the model carried the corrector's move of ck_s, the same bench read 0.163 UI (Design failures, The duty corrector moves ck_s too).

``doc/bathtub_tt.png`` is the bathtub that the model bench drew at tt in the fresh-clone CI run on a50fd9c, where the margin at tt is 0.882 UI. The duty correction does not enter the bathtub.

.. image:: bathtub_tt.png

Open items
----------

The clock buffer is left out of the random jitter, because its DC transfer snaps through mid-rail and leaves no operating point for a .noise run.
