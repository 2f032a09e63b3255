hinlog frame: whole column through the sequencer, one frame of 32 rows from 10 pA to 10 nA
.param iph0={10p*pow(10,3*0/31)}
.param iph1={10p*pow(10,3*1/31)}
.param iph2={10p*pow(10,3*2/31)}
.param iph3={10p*pow(10,3*3/31)}
.param iph4={10p*pow(10,3*4/31)}
.param iph5={10p*pow(10,3*5/31)}
.param iph6={10p*pow(10,3*6/31)}
.param iph7={10p*pow(10,3*7/31)}
.param iph8={10p*pow(10,3*8/31)}
.param iph9={10p*pow(10,3*9/31)}
.param iph10={10p*pow(10,3*10/31)}
.param iph11={10p*pow(10,3*11/31)}
.param iph12={10p*pow(10,3*12/31)}
.param iph13={10p*pow(10,3*13/31)}
.param iph14={10p*pow(10,3*14/31)}
.param iph15={10p*pow(10,3*15/31)}
.param iph16={10p*pow(10,3*16/31)}
.param iph17={10p*pow(10,3*17/31)}
.param iph18={10p*pow(10,3*18/31)}
.param iph19={10p*pow(10,3*19/31)}
.param iph20={10p*pow(10,3*20/31)}
.param iph21={10p*pow(10,3*21/31)}
.param iph22={10p*pow(10,3*22/31)}
.param iph23={10p*pow(10,3*23/31)}
.param iph24={10p*pow(10,3*24/31)}
.param iph25={10p*pow(10,3*25/31)}
.param iph26={10p*pow(10,3*26/31)}
.param iph27={10p*pow(10,3*27/31)}
.param iph28={10p*pow(10,3*28/31)}
.param iph29={10p*pow(10,3*29/31)}
.param iph30={10p*pow(10,3*30/31)}
.param iph31={10p*pow(10,3*31/31)}
.include benches/photodiode.inc
.include benches/sequencer.inc
.include ip/hinlog_cds.sp
.include ip/hinlog_col.sp
.include benches/whole_column.inc

* A relative tolerance of 1e-3 moved the held output of a 10 pA row by 0.02 mV
* against 1e-4 at slow_cold and halved the run time, so these benches relax it.
.option reltol=1e-3

.control
save v(out) v(vref)
let tclk = 488.28125e-9
let t0 = 3173.828125e-9
let stop = t0 + 32*64*tclk
tran 1n $&stop 0 250n

* held output at cycle 15 less 1 ns, and again at cycle 63 less 1 ns
let held_output = v(out) - v(vref)
echo > held.txt
let k = 0
while k < 32
  let hold_time = t0 + (64*k + 15)*tclk - 1e-9
  let late_time = t0 + (64*k + 63)*tclk - 1e-9
  meas tran held find held_output at=$&hold_time
  meas tran late find held_output at=$&late_time
  let current = 1e-11*10^(3*k/31)
  echo "row $&k $&current $&held $&late" >> held.txt
  let k = k + 1
end
.endc
.end
