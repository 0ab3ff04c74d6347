* shared_ladder_taps.sp : code step on a ladder tap shared by two islands
* ============================================================================
* One code step of the feedback island (1.5 pF) and the main island (20 pF
* of user logic) switched onto the same ladder tap, normalised to a 1 V step.
* Tap 7 is its Thevenin equivalent, 1.9 kohm; each switch is 600 ohm.  The
* second circuit is the same step with the main island on a ladder of its own.

.param rtap=1.9k rsw=600 cfb=1.5p cmain=20p

* shared tap
vstep ideal 0 pwl(0 0 1p 1)
rtap  ideal tap  {rtap}
rfb   tap   fb   {rsw}
rmain tap   main {rsw}
cfb   fb    0    {cfb}
cmain main  0    {cmain}

* feedback island alone on its tap
rtap2 ideal tap2 {rtap}
rfb2  tap2  fb2  {rsw}
cfb2  fb2   0    {cfb}

.control
set num_threads=1
tran 5p 400n
meas tran shared_2ns   find v(fb)  at=2n
meas tran shared_12ns  find v(fb)  at=12n
meas tran main_12ns    find v(main) at=12n
meas tran alone_12ns   find v(fb2) at=12n
meas tran shared_96pct when v(fb)=0.96 rise=1
meas tran alone_96pct  when v(fb2)=0.96 rise=1
.endc
.end
