# hinlog_ls: pull-downs at 0.6 um and the edge undershoot

Both pull-downs of the level shifter were 8/0.45 um, sized on the reasoning that their gates
see vddl only. The one that is off holds the whole vdd from gate to drain, though, and the kit
rates 3.3 V across the gate only for L of 0.6 um and more (design review, L5). Both are now
11/0.6 um at ng = 2, the old W/L. The shifter's delay is at most 2.25 ns at the three corners
and at eight crossings, against a 20 ns budget, and the `ls_gate_stress` row finds no hv device
shorter than 0.6 um in the cell.

The wider pull-downs couple more of the input edge into their drains. When in falls, nset dips
to -0.44 V at fast_hot before the cross-coupled PMOS pulls it up, so 4.13 V stands for well
under a nanosecond between the gate of that PMOS (on vdd) and its drain. The `ls` bench prints
this as `hv_vgd_v`, the largest gate-to-diffusion voltage across any hv device of the shifter
over the whole run. It is a transient of the edge, not a held voltage, and the datasheet is to
state it with the gate stress of every device class at 3.6 V.

The figures come from the ls bench of the CI run of commit d252e0f (`signoff run`, schematic
shifter) and from `make crossings` on commit 4d088fa.
