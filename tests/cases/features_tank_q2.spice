* divider with a parallel tank of Q 2 at 525 MHz, swept for the feature finder
vin in 0 dc 0 ac 1
r1 in out 1k
cout out 0 0.1p
r2 out mid 1k
rt mid 0 1k
lt mid 0 151.6n
ct mid 0 0.6063p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2000 1e8 2e9
wrdata sweep.txt vm(out)
wrdata complex.txt v(out)
.endc
.end
