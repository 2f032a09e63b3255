Design review
=============

The plan was reviewed before any circuit existed, and the findings were folded
into it. A second reading of the plan added two more cases (S1, S2). The first
whole column was reviewed in turn (L1 to L5), and so was the signed-off column
with its core drawn (M1 to M5), the plan of the slope trim (T1 to T5) and
the column with every leaf cell drawn (D1 to D7). Each row names the test or
run that covers the case now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Select kick on pd: a deselected follower's source floats up, and at
       select its charge leaves pd through the gate-source capacitance. A
       0.5 nA row drifts on the column after 1 us, and the 10 pA row loses
       slope and span.
     - serious
     - Small follower and a pd node of 40 to 60 fF (kick at most 4 mV on pd).
       The settle bench reads a 0.5 nA line.
     - ``settle`` rows (lines at 10 nA, 10 pA, 0.5 nA, every corner);
       project rows ``kick_pd`` (4 mV), ``kick_drift_500p`` and
       ``kick_drift_300p`` (2 mV) on the ``kick`` bench, every corner
   * - R2
     - The column model had no kick term, so its slope would miss the
       transistors' by more than 3%.
     - serious
     - The model carries the kick, fitted from a short select transient at
       10 pA, and relaxes pd as exp(-t (Iph + Idark) / (C NUT)) with its
       large-signal form. A 0.5 nA select in the same run checks the decay.
     - ``model_slope`` (model bench, every corner), which also prints
       ``kick_mv`` and ``kick_decay_error_mv``
   * - R3
     - Recovery was measured against a level taken after select, which the
       kick had already moved.
     - serious
     - Reference is pd just before sel rises, compared with sel low again.
     - ``recover`` bench, every corner
   * - R4
     - CI time: a thousand PSP devices, an analog clock into the bridge and
       transients with no maximum step would take hours.
     - serious
     - Whole column only in resp, frame and power; a reduced column with
       every pixel pair present elsewhere; a digital clock; a maximum step
       and a time-out on every bench.
     - CI log, time stated in the README
   * - R5
     - Open loop at reset and at the start of auto-zero: out rails and the
       first auto-zero slews 2 V.
     - serious
     - Reset holds az high; az rises and amp falls on the same edge; break
       before make only at the end of auto-zero.
     - row 0 inside every ``resp`` and ``frame`` fit; ``seq_schedule`` and
       ``seq_bench`` (the sequencer's testbench and the bench around the
       column model, with a reset in mid-frame); ``gate_schedule`` and
       ``gate_bench`` on the routed netlist
   * - R6
     - valid fell on the edge at which the next line moves out, and was high
       in the first frame after a reset.
     - serious
     - valid rises at cycle 11, falls at cycle 63, and stays low through the
       first frame after reset.
     - ``seq_schedule``; ``seq_bench``, which counts a valid inside the
       first frame after a reset and checks the held output as valid rises
       and at cycle 62; ``hold_droop_mv`` of ``resp`` and ``frame`` reads
       out at cycle 63
   * - R7
     - Settling arithmetic: seven time constants of 150 ns already exceed
       1 us, and the amplify loop is slower than the auto-zero loop.
     - serious
     - OTA unity-gain bandwidth at least 5 MHz and slew at least 1.8 V/us at
       slow_cold; budget written per phase.
     - the four ``settle`` rows and ``stab`` at every corner
   * - R8
     - Finding the sink's knee by forcing a current is ill-conditioned.
     - serious
     - A ``.dc`` sweep of a voltage source on col through a kit switch, in
       the same run and sample.
     - ``sink_saturated`` in the 40 samples of ``fpn``
   * - S1
     - A 10 pA row's kick is sampled by auto-zero, and a settle window that
       ends at cycle 5 cannot see a kick that decays over 100 us.
     - serious
     - Kick budget of R1 (small follower, 40 to 60 fF on pd); the slope, span
       and linearity rows carry what is left; the kick bench measures the
       drift at 300 pA and 0.5 nA from 1 us after select.
     - ``resp`` rows at every corner; project rows ``kick_drift_300p`` and
       ``kick_drift_500p``
   * - L1
     - The amplifier ran open loop for the whole clock between az falling
       (cycle 5) and amp rising (cycle 6). out ramped 0.6 to 1.0 V above vref,
       the column jumped 0.18 to 0.29 V when amp closed, and resp stopped at
       that edge at fs, 3.6 V, 70 C.
     - serious
     - A break-before-make stage at 3.3 V (``hinlog_nov``, inside
       ``hinlog_cds``): az follows the inverse of amp's input, and amp is the
       NOR of az's input and a copy of it whose fall is delayed 20 to 48 ns
       over the rated range by a ramp through a long PMOS onto a MIM
       capacitor. The sequencer moves az
       and amp on the same edge (cycle 5), az's switches open at once and
       amp's close after the delay. The schedule change is reviewed below.
     - project rows ``openloop_corners`` (``settle``, every corner) and
       ``openloop_samples`` (``fpn``, 40 samples), both at most 150 mV;
       ``nov_gap`` (10 to 100 ns, every corner); ``resp`` at every crossing
       (``doc/crossings.md``); the sequencer's own testbench
   * - L2
     - kick, recover, noise and stab loaded the column and calln with 140 fF,
       150 fF, 50 fF or 35 kohm and 200 fF standing for kit blocks.
     - serious
     - Those benches now load the column with the other pixel pairs, the cds
       amplifier held in auto-zero, the selected follower and the sink. Only
       the column wire (35 fF on col and on calln) stays an estimate.
     - ``kick_pd``, ``kick_drift_500p``, ``kick_drift_300p``, ``recovery``,
       ``stability``, ``stability_amp`` and ``noise`` (stretch), every corner
   * - L3
     - Four block benches ran under no row, the bias currents had no bench,
       and the amplify loop's phase margin gated nothing.
     - serious
     - Every leaf block has a row on its shortest bench. ``seqdrive``, which
       no row read, is dropped.
     - ``ls_delay``, ``ls_swing`` (``ls``); ``nov_gap`` (``nov``);
       ``pix_slope_pd``, ``pix_load_ic``, ``sink_current``, ``cal_current``
       (``pixdc``); ``ota_current``, ``cds_error`` (``cds``);
       ``stability_amp`` (``stab``); every corner
   * - L4
     - The shortest benches had never run at the crossings that the three
       sign-off corners leave out.
     - serious
     - ``make crossings`` runs ls, nov, pixdc, cds, stab, settle, resp and
       power at eight crossings and writes a generated table, failures too.
     - ``doc/crossings.md`` and its generator ``crossings/run.py``
   * - L5
     - Both level-shifter pull-downs (L 0.45 um) held vdd from gate to drain
       whenever they were off.
     - serious
     - Both pull-downs are 11/0.6 um (ng = 2), the old W/L.
     - ``ls_gate_stress`` at fast_hot (largest gate-to-diffusion voltage
       across any shifter hv device shorter than 0.6 um); ``ls_delay`` at
       every corner and crossing
   * - S2
     - valid fell with the output, so a next stage that holds on valid's fall
       stores a moving value.
     - serious
     - valid falls at cycle 63, one clock before az, amp and sel move.
     - the sequencer's own testbench; ``hold_droop_mv`` reads out at cycle 63
       less 1 ns
   * - M1
     - On every falling input edge at 3.6 V the shifter's latch node dipped
       to -0.44 V, so a cross-coupled PMOS held 4.13 V from gate to drain and
       a drain junction was forward-biased. ``ls_gate_stress`` read 0,
       because no hv device shorter than 0.6 um was left.
     - serious
     - Thin-oxide pull-downs under hv cascodes gated by vddl, drawn
       (``signoff/hinlog_ls.toml``). The column had stopped on the solver
       around this shifter, which D1 mended. The attempts are in
       ``doc/notes/level_shifter.md``.
     - project rows ``ls_stress_over_vdd`` (largest gate voltage of any hv
       device less vdd, 0.1 V) and ``ls_junction_forward`` (0.2 V) at every
       corner, extracted in ``signoff/hinlog.toml`` and on the schematic in
       ``signoff/hinlog_schematic.toml``; ``ls_gate_stress``, ``ls_delay``
       and ``ls_swing`` kept
   * - M2
     - ``hold_droop_mv`` was printed by resp and frame but bounded by no row.
     - moderate
     - A project row on it.
     - ``hold_droop`` (``resp``, at most 1 mV, every corner)
   * - M3
     - The non-overlap gap spreads from about 21 ns (ff, 3.6 V, 0 C) to 49 ns
       (ss, 3.0 V, 70 C), while the documents said 27 to 38 ns and the reason
       of ``openloop_corners`` was derived from 38 ns.
     - moderate
     - The gap is kept as it is, inside ``nov_gap`` everywhere (20 to 48 ns
       with the drawn stage). The documents give the measured range, and the
       reason of ``openloop_corners`` is taken from the excursion measured over
       the longest gap (45 mV) and the fastest measured rate (about 2 V/us).
     - ``nov_gap`` (column bench, every corner, and the drawn cell in
       ``signoff/hinlog_nov.toml``); ``openloop_corners``; both ends of the
       range as crossings ``ff_3v6_0c_bcs`` and ``ss_3v0_70c_wcs`` in
       ``doc/crossings.md``
   * - M4
     - kick, recover and the open-loop row of the mismatch samples had never
       run outside the three corners.
     - minor
     - ``make crossings`` runs kick and recover at every crossing, and five
       mismatch samples of the fpn bench at fs, 3.6 V, 70 C.
     - ``doc/crossings.md``, with ``crossings/hinlog_crossings.toml`` and
       ``crossings/hinlog_mismatch.toml``
   * - M5
     - The cds block bench drives the column from a bench source through
       35 kohm and 200 fF.
     - minor, kept
     - This is the amplifier's own bench, so the stand-in drive is right
       there, and the deck's opening lines say so.
     - the whole-column benches ``settle``, ``resp`` and ``frame``, which
       drive the column from the drawn pixels, sink and wire
   * - T1
     - A 2% trim step and a 5 C table from the typical model miss
       47 +- 1 mV/dec.
     - serious
     - The step is one unit in 122 (0.82% of the signed-off gain, 0.99% at
       code 29, the lowest used). ``model/trim_table.py`` gives the
       temperatures at which the code changes, from the model's typical
       slope over 0 to 70 C, into ``doc/trim_table.md`` and the bench's
       ``benches/trim_table.inc``; the datasheet states the 1 C reading it
       assumes and the column-to-column spread apart.
     - project row ``trim_slope`` (resp at the table's code for the
       corner's temperature, extracted, every corner); ``trim_step`` on the
       drawn sc cell; ``tests/test_trim_table.py``; the trimmed slope at
       every crossing of ``make crossings`` and over 0 to 70 C at tt, ss and
       ff in ``make records``
   * - T2
     - The capacitor sizing was wrong (the unit under MIM.f, Cf too small
       for the step).
     - serious
     - One unit of 1.14 x 1.145 um (1.305 um2, 2.14 fF) for every
       capacitor: Cf of 122 units, a fixed Cin of 72 and six binary bits of
       1 to 32 units, code 50 for today's gain, all top plates on inm under
       TopMetal1 bars 1.64 um wide, common-centroid in a ring of dummies.
       The 257 units put about 0.56 pF on inm, the slew ceiling.
     - ``hinlog_sc`` DRC and LVS; rows ``sc_gain``, ``trim_gain_low``,
       ``trim_gain_high`` and ``trim_step`` on the drawn cell at every
       corner; ``tests/test_sc_array.py`` (unit counts and centroids); the
       settle rows. The held output drifts in simulation with so many kit
       units (``doc/notes/hold_drift.md``), which leaves ``hold_droop`` open
       as a tool row
   * - T3
     - The reset code lasted zero frames, and an undriven trim input is X.
     - serious
     - trim is a signed offset, 0 for the signed-off gain, clamped. Reset
       clears the staged and the active code to trim 0, and a code takes
       effect only at row 0 of a later frame, so the first frame after a
       reset runs at trim 0. Every bench drives trim (0 by default).
     - project rows ``trim_reset`` and ``trim_clamp`` in the sequencer's
       testbench and ``gate_trim_reset``, ``gate_trim_clamp`` on the routed
       netlist
   * - T4
     - Capturing an asynchronous bus at frame start can tear the code.
     - serious
     - trim_load passes two synchronising flip-flops, trim is staged on the
       edge after the strobe leaves them and copied to the active code at
       row 0, and the flow treats the strobe and the bus as false paths.
     - project rows ``trim_skew``, ``trim_capture``, ``trim_midframe`` and
       their ``gate_trim`` twins; planted fault ``trim_one_flop`` (one
       flip-flop, 46 skew errors in the RTL testbench of commit 7f2cdef)
   * - T5
     - The verification did not aim well (a fault on the whole-column
       resp bench, noise through v(col, inm)).
     - moderate
     - The fault swaps the gate lines of bit 5's switches (the largest
       unit) in the schematic and the drawn cell, so LVS matches and the
       short sc-gain rows at both ends of the code must catch it. The noise
       bench refers every charge sampled on inm through Cf, by unit counts,
       so it holds at any code; it reads 13% more than the old v(col, inm)
       at code 50 (schematic, tt), which left out the charge sampled across Cf itself.
     - planted faults ``trim_unit_swap_low`` and ``trim_unit_swap_high``
       (rows ``trim_gain_low`` and ``trim_gain_high``); rows
       ``trim_noise_low`` and ``trim_noise_high`` (stretch) and the four
       ``trim_settle`` rows at code 63, every corner
   * - D1
     - The whole-column transient stopped with "timestep too small" at
       switch edges (resp at ss 3.0 V 0 C bcs and fs 3.0 V 0 C, frame at a
       relative tolerance of 1e-3, and every stronger shifter in most
       mismatch samples). A dac_bridge or PWL edge sets a time point only
       where it starts, so the solver took the edge, a kit buffer and a
       shifter flipping in one step, or the break-before-make stage's own
       amp edge, and Newton diverged to NaN.
     - serious
     - ``hinlog_timepoints`` (``benches/timepoints.inc``), a source that
       drives nothing, marks the edges of cycles 0, 5 and 7 and every 4 ns
       over 10 to 102 ns after cycle 5, placed by the sequencer's bench
       model, the reduced column and the model bench's decks. frame is back
       at 1e-3. ``doc/notes/solver_edges.md``.
     - ``tests/test_schedule.py`` (fails when the sequencer's schedule, the
       d_cosim delay or the line lengths and the time points part); every
       whole-column bench at the three corners and the 40 fpn samples in
       CI; every crossing of ``make crossings`` (``doc/crossings.md``).
       The trim code's step at the sequencer's first edge stopped frame and
       power on the schematic; the drive now holds the reset code until then,
       and ``tests/test_trim_table.py`` ties that hold to TRIM_ZERO. frame on
       the schematic then ran the whole frame at tt (commit f09477f,
       ``doc/notes/solver_edges.md``)
   * - D2
     - M1 was still open (see M1).
     - serious
     - The cascoded shifter back in the column, schematic and drawn.
     - ``ls_stress_over_vdd`` and ``ls_junction_forward`` extracted and on
       the schematic; ``ls_delay`` at sf 3.6 V 0 C with vddl 1.08 V in
       ``doc/crossings.md``; the shifter's leakage in the datasheet
   * - D3
     - An extracted MOS drops gate overlap and fringe capacitance, so
       charge-sensitive figures read low on the extraction and high on the
       schematic.
     - serious
     - The charge-sensitive rows are judged on both: they live in
       ``benches/charge_rows.toml``, included by ``signoff/hinlog.toml``
       (extracted) and ``signoff/hinlog_schematic.toml`` (schematics, short
       benches of ``benches/short_benches.toml``). S1's dummy is 0.45 um,
       which centres ``cds_error`` between the two.
     - ``kick_pd``, ``kick_drift_500p``, ``kick_drift_300p``,
       ``cds_error``, ``openloop_corners``, ``ls_stress_over_vdd`` and
       ``ls_junction_forward`` in both configurations at the three corners;
       ``doc/notes/kick_extracted.md`` and ``doc/notes/amplifier.md``
   * - D4
     - The datasheet's sequencer power, area and cell counts predated the
       trim logic.
     - minor
     - Both places take the flow run of commit 7f2cdef, which includes it.
     - the datasheet's sections "Power" and "Sequencer"
   * - D5
     - The trim testbench changed trim on the edge on which trim_load fell,
       held the strobe two clocks, and had no case of a first synchroniser
       flip-flop that resolves a clock late.
     - minor
     - Every case holds the strobe three clocks and the bus one clock past
       its fall; a late case sends the strobe 1 ns after an edge.
     - ``trim_skew`` and ``gate_trim_skew`` (the late case counts there);
       the planted fault ``trim_one_flop``
   * - D6
     - The iref filter was said to settle in 0.2 us.
     - minor
     - Measured with ``benches/bias_step.sp``: a time constant of 0.27 us
       and 1% settling in 1.24 us at tt, extracted.
     - ``doc/notes/hinlog_bias.md`` and the comment in ``ip/hinlog_bias.sp``
   * - D7
     - The fitted closed-loop gain was 0.971 where the drawn sc cell
       measures Cin/Cf = 0.998.
     - moderate
     - 2.09 fF from inm to out between two Metal3 port lines of the drawn
       OTA, in parallel with Cf. ``doc/notes/closed_loop_gain.md``.
     - the model bench's fitted ``cin_cf`` (every corner)

Line schedule after L1
----------------------

The new schedule was reviewed by reading the sequencer, the break-before-make
stage and the cds and nov bench waveforms, case by case. The times below come
from the nov bench at the three corners and at both ends of the rated range
(``signoff sim``, schematic stage, and ``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Event
     - What happens now
   * - cycle 0
     - sel and cal move, amp falls and az rises on one edge. The stage opens
       amp's switches and closes az's within about a nanosecond of each other,
       in either order, as in the plan. A first stage that delayed az here too
       left the loop open for 30 ns while the column stepped to the new row,
       and the closing step stalled the solver (``doc/notes/nonoverlap.md``).
   * - cycle 5
     - az falls and amp rises on one edge (was cycle 5 and cycle 6). az's
       switches open first and amp's close 20 to 48 ns later. The S1 dummy,
       gated by amp, still turns on only after inm is isolated, so it still
       takes its charge from inm.
   * - cycle 7
     - cal and calen rise as before, now 0.94 us after the loop closed instead
       of 0.49 us.
   * - reset
     - The sequencer holds az high and amp low, so the stage holds az's
       switches closed and amp's open. The stage has no loop and one
       operating point, so it needs no start-up.
   * - sequencer's amp line
     - The sequencer drives amp as the inverse of az at every edge. The stage
       takes az's line from amp's input and amp's line from az's input, so
       each switch line opens on the edge of the other shifter.
   * - shifter skew
     - At cycle 5 the gap is the delay less the skew between the az and amp
       shifters (about 1 ns). At cycle 0 the skew sets which line moves first,
       which does not matter there.
   * - vddl down
     - The shifter outputs come up in any state. With both low, both switch
       lines close and tie out to vref through S1, S2 and S3 while nothing is
       read; the datasheet asks for vddl before vdd.

