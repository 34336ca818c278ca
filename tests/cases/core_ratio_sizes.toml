# predictions of the bias cell at two points, read by the startup bench's post script
[bias]
ports = ["vdd", "vss", "itune", "ib1", "vb", "vag", "vtail", "vpcas", "vload", "vcmfb"]

[[bias.prediction]]
point = "tt"
core_ua = 5.714
ib1_ua = 10.0
gm_ua_v = 500.0
vag = 0.26
idd_ua = 60.0
pm_vag_deg = 60.0

[[bias.prediction]]
point = "ss_cold"
core_ua = 3.714
ib1_ua = 6.5
gm_ua_v = 470.0
vag = 0.24
idd_ua = 45.0
pm_vag_deg = 60.0
