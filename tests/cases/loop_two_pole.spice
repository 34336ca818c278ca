* two-pole loop behind a Tian probe, the hand check of hatchsize.loop
.param gm_mid=1e-3 r_mid=100e3 c_mid=1.6e-12 gm_drive=1e-3 r_drive=15e3 c_drive=7.3e-15 r_gates=30e3 c_gates=14.6e-15

* inverting stage from the gates into mid
gmid mid 0 drive_gates 0 {gm_mid}
rmid mid 0 {r_mid}
cmid mid 0 {c_mid}

* non-inverting stage from mid into the driving net
gdrive 0 drive mid 0 {gm_drive}
rdrive drive 0 {r_drive}
cdrive drive 0 {c_drive}

* load of the gates
rgates drive_gates 0 {r_gates}
cgates drive_gates 0 {c_gates}

Vtian_two drive drive_gates dc 0 ac 0
Itian_two 0 drive dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* loop two: voltage run, then current run
alter @vtian_two[acmag]=1
ac dec 50 1e5 1e11
wrdata tian_two_v.txt v(drive) v(drive_gates)
alter @vtian_two[acmag]=0
alter @itian_two[acmag]=1
ac dec 50 1e5 1e11
wrdata tian_two_i.txt i(vtian_two)
alter @itian_two[acmag]=0
.endc

.end
