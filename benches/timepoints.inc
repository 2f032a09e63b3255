* SWITCHING TIME POINTS
* A dac_bridge or a PWL source sets a time point where its edge starts and none where it ends.
* After a quiet stretch the solver can then take the whole edge, a kit buffer and a level
* shifter flipping in one step of some 20 ns, where Newton diverges and every shorter retry
* starts from the diverged values (doc/notes/solver_edges.md). This source drives nothing. It
* puts a pair of points one edge apart on every switching event of a line, so each edge starts
* with short steps, and points every 4 ns over the range of nov_gap after the end of auto-zero,
* where the break-before-make stage closes amp on its own delay.
*
* first is the instant at which the switch lines of cycle 0 of the first line start to move,
* line is the line period, and the points repeat every line from first on.
.subckt hinlog_timepoints params: first=0 line={64*488.28125n} tclk=488.28125n edge=1n

* LINE SCHEDULE (cycles of rtl/hinlog_seq.sv)
.param select_cycle=0   $ sel, az up, amp down
.param amp_cycle=5      $ az down, amp up after the break-before-make gap
.param cal_cycle=7      $ cal and calen up
.param t_select={select_cycle*tclk} t_amp={amp_cycle*tclk} t_cal={cal_cycle*tclk}

vmark mark 0 pwl({t_select} 0 {t_select+edge} 1
+ {t_amp} 0 {t_amp+edge} 1
+ {t_amp+10n} 0 {t_amp+14n} 1 {t_amp+18n} 0 {t_amp+22n} 1 {t_amp+26n} 0 {t_amp+30n} 1
+ {t_amp+34n} 0 {t_amp+38n} 1 {t_amp+42n} 0 {t_amp+46n} 1 {t_amp+50n} 0 {t_amp+54n} 1
+ {t_amp+58n} 0 {t_amp+62n} 1 {t_amp+66n} 0 {t_amp+70n} 1 {t_amp+74n} 0 {t_amp+78n} 1
+ {t_amp+82n} 0 {t_amp+86n} 1 {t_amp+90n} 0 {t_amp+94n} 1 {t_amp+98n} 0 {t_amp+102n} 1
+ {t_cal} 0 {t_cal+edge} 1
+ {line} 0) r=0 td={first}
.ends
