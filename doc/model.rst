Statistical model
=================

The model predicts how often each slicer of a lane errs at every sampling phase, so that the logic can train on it and so that we can estimate the timing margin at error rates no transient reaches. It is a Python package, ``haskew.model``, built like a statistical eye from pulse responses. Every parameter it uses at a corner comes from ngspice runs of the blocks at that same corner, made by the model bench itself. Only the periodic jitter and the slicer's voltage noise are assumed, and the bench prints both.

What it takes from transistors
------------------------------

The bench ``model`` (``python3 -m haskew.model``) runs five short decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and fills one ``CornerParameters`` from them.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Parameters
   * - ``data``
     - the serialiser's retiming latches, ``tx_mux2``, ``tx_drv`` with six segments, pads and ``channel3`` to the slicer input, loaded by both slicers; beside it the forwarded clock lane to ``rx_clkrx`` with its spine load
     - rising and falling step responses for each launch phase, both neighbours' crosstalk steps, low and high levels, data delay from the forwarded clock edge at the receive pad, clock-based duty distortion of the data (time-interval estimator) and of the forwarded clock, deterministic jitter
   * - ``clock``
     - clock pad, ``rx_clkrx`` with its spine, ``rx_deskew``, ``rx_clkbuf`` and both slicer clocks, one 4 ns window a code
     - delay at 20 deskew codes (every row boundary, code 255, and codes 8, 136 and 248), duty at deskew code 128 for duty code 0, each size bit and the sign bit, and the delay at code 128 at -20 and 105 C and at 1.71 and 1.89 V
   * - ``slicer_ramp``, ``slicer``
     - one ``rx_slicer`` with a deserialiser flop on each output
     - offset from a 1 mV-a-cycle ramp, then the sampling instant and aperture from two sweeps of a step against the clock, centred on that offset
   * - ``noise``
     - ``rx_ladder`` at tap 8, and each stage of the clock path alone (``rx_clkrx``, the line's head and tail inverters, a full and an empty row) with its input at its own threshold and its next stage as load (no KLU)
     - vref, and each stage's noise integrated from 1 MHz to 20 GHz

The steps of the serialiser ahead of its retiming latches are left out, because their dividers cost most of a run and their outputs are static for a whole half period at the mux. The data run holds both slicers in reset as a load, because a clocked slicer's kickback is not part of a step response.

Neighbour steps come from 50-ohm bench sources with 60 ps edges, as in the lane bench. Each neighbour's response is placed so that its source edge starts at the victim's bit start at the slicer input, which is close to how the lane bench launches its neighbours.

The statistical eye
-------------------

Time is sampled every 1 ps, and a bit starts where the settled steps cross vref at the slicer input. Because an SST driver's rising and falling edges differ, the victim is not one pulse response. We take the level at each sampling phase for every pattern of eight bits (one after the cursor, six before it) as the sum of the rising or falling step of each transition, which is exact as long as a step has settled within six UI. Each neighbour is linear (a bench source into a linear channel), so its cursors come from its pulse response and their two-point distributions are convolved, then the two neighbours are convolved together. The slicer's aperture is applied as a moving average over the aperture time, and its offset moves the threshold from vref.

For each phase the error probability is the mean over patterns and crosstalk outcomes of the Gaussian tail beyond the threshold, with the assumed voltage noise. That curve is then convolved in time with the sampling jitter: a Gaussian of the random jitter, the sinusoid of the periodic jitter, and a dual Dirac of the clock-based duty distortion that the data carries and the forwarded clock does not. Deterministic jitter from intersymbol interference needs no term of its own, because the patterns already carry it. The bathtub is that curve over one UI, and ``margin_ui`` is its widest opening at 1e-12, the smaller of the two slicers'.

The two slicers are one cell with one offset at a corner, and the falling slicer's extra delay and duty are in the link table's ``duty_ps`` and ``dcc_ps``, so the two bathtubs are the same curve.

.. list-table:: Jitter and noise in the estimate
   :header-rows: 1

   * - Term
     - Source
   * - random jitter ``sigma_rj_ps``
     - the stages of the clock path added in quadrature, each stage's noise over its slope in the clock run at deskew code 128 (the receiver's noise referred to the pad over the pad's slope, every inverter of the line its output noise over its output slope); the clock buffer is not in it, because its DC transfer snaps through mid-rail and leaves no operating point for a .noise run
   * - periodic jitter ``pj_pp_ps``
     - assumed, 10 ps peak-to-peak, the plan's budget for supply-borne jitter
   * - duty distortion ``residual_dcd_ps``
     - data less forwarded clock, both from the data run
   * - voltage noise ``sigma_noise_mv``
     - assumed, 2 mV, for the slicer's own noise, which a .noise run of a clocked comparator can't give

A rate from the model is an estimate that rests on these terms.

The link table
--------------

The bench writes ``link_table.txt`` (see ``haskew/link_table.py``) in its run folder for the logic bench. ``delay_ps`` holds the clock path delay at all 256 codes, interpolated within a row between the measured codes, plus the slicer's sampling instant after its clock crossing. ``dcc_ps`` is built from the six bit weights, indexed by ``dcc[5:0]`` with dcc5 the sign. A code's size bits add their measured weights with dcc5 low, and with dcc5 high the same weights are subtracted from the sign bit's own step, so the negative side mirrors the positive one. ``duty_ps`` is the duty error at deskew code 128 and duty code 0. The drift coefficients scale the whole delay and come from code 128 at the two ends of each sweep, with the receiving die's supply moved and the transmitting die's held.

The model eye for the lane
--------------------------

``haskew.model.link.model_eye`` gives the eye width at vref (UI) and the height about vref (mV, twice the smaller distance from vref to the inner eye edges) that the lane bench compares with its transistor eye. It superposes the measured rising and falling steps of each launch phase over the pattern that the lane sends (PRBS7 with neighbours carrying PRBS7 rolled by 41 and 83 bits, 40 bits of lead-in and 254 compared), adds both neighbours' crosstalk the same way, and measures it with ``haskew.eye``. It carries deterministic jitter and duty distortion and no random noise, because an ngspice transient has none.

Results
-------

All figures are from the schematic. The model's figures are estimates from the model built on that corner's block runs, made by ``signoff sim signoff/haskew.toml model --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - margin at 1e-12 (UI)
     -
     -

``doc/bathtub_tt.png`` is the bathtub that the model bench drew at tt.

.. image:: bathtub_tt.png

Open items
----------

At ss the deskew line loses the clock at high codes, so the clock run finds no edge there and the bench stops. The drift runner of the logic bench is not joined to the model bench yet, so ``centre_error_ui`` is not printed. The lane bench does not yet call ``model_eye``.
