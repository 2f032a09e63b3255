# Sequencer in d_cosim: Icarus time reversal

The whole-column benches first ran the sequencer in d_cosim through the Icarus shim. Every resp
run then printed `Error: time reversal ... in Icarus Shim VPI!`, one to eight times a run, always
at the clock edge of cycle 6 or 7 of a line. signoff voids a run that prints an ngspice error, so
slope, linearity and span had no value at any corner, although the held outputs themselves were
plausible.

The cause is in the co-simulation, not in the circuit. XSPICE evaluates d_cosim at the end of a
tentative analog step that lands on a clock edge. At cycles 6 and 7 the amplifier is still
settling from the az and amp edges, so ngspice sometimes rejects that step and retries it from
an earlier time. Icarus has already advanced to the edge and cannot go back, and its shim reports
the reversal as an error. A maximum step of 100, 50 or 25 ns and `itl4=40` each left the reversal
at cycle 7 of the first line at slow_cold.

We now build the same RTL as a Verilator model with ngspice's `vlnggen` (make target `rtl`) and
load it in d_cosim. The Verilator shim raises no error when a step is rejected, so the run goes
on. Row 0 at slow_cold held 179.533 mV both ways. Icarus still runs the sequencer's
self-checking testbench and its reset test, where four-state values matter.

The shim is not immune, though. It still prints "XSPICE time is behind vtime" when ngspice
rejects a step just after a clock edge, and the first whole column printed it at cycles 6 and 7
of its lines, where the amplifier closed its loop after 488 ns open and took a hard step. At fs,
3.6 V, 70 C that step ended the resp run with "Timestep too small" (design review, L1). Since
the break-before-make stage closes the loop 27 to 38 ns after auto-zero ends, resp at tt runs through and
prints the message no more.

The errors and the held output come from schematic runs of the resp bench with `signoff sim` at tt, slow_cold and fast_hot, and from copies of its slow_cold deck run to 40 us. The last paragraph rests on the design review's runs and on a resp run at tt with `signoff sim` after the non-overlap stage, with hinlog_sc and hinlog_pix2 extracted; the crossings table gives resp at eight more conditions.
