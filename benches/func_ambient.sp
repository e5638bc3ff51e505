* combiner function under 50 uA of ambient light on every input
.include func.sp

* a dc restorer leaves an undershoot for up to about 1 us after a pulse, so the input 1 pulse comes 2 us after the first
* the step may grow to 500 ps, a tenth of the cost of 50 ps over the gap
* both peaks then read 0.3 % high against a 50 ps run at tt, and combine_pct moves by 0.003 %
.param ambient=50u second=2.02u max_step=500p
.end
