* model noise check: the noise source alone, into a short, to measure the current it injects
* noise.spice: vnoise, whose volts are the noise current in amperes
.include noise.spice

gnoise top sense inject 0 1
vsense sense 0 0
rtop top 0 1

.control
set num_threads=1
let step = 50p
tran $&step 1.6u 0 $&step
let injected = i(vsense)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noise_check.dat injected
.endc
.end
