* kit_rclamp test case: gmin among other options
.param edge = 10n
.option method=gear gmin=2e-6 reltol=1e-4
.tran 1n 100n
.end
