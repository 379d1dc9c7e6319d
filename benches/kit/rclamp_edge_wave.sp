* rclamp_edge_wave    rclamp waveforms on the 10 ns supply edge
* ----------------------------------------------------------------------------
* The rclamp_edge conditions, run to 20 ns on a 0.1 ns grid for the study's
* plot.  The clamp current in mA, the trigger node and VDD at the cell go to
* rclamp_edge_wave.txt in the run folder.  The current at 10 ns is printed
* so that it can be held to rclamp_edge.

.param rsource = 10
.param edge = 10n

* supply edge and sensor
VEDGE    source   0      pwl(0 0 {edge} {vdd})
RSOURCE  source   vdd    {rsource}
VSENSE   vdd      vcell  0
VVSS     vss      0      0

XDUT     vcell  vss  rclamp

.control
tran 0.1n 20n
linearize
let clamp_ma  = 1000 * i(vsense)
let trigger_v = v(xdut.trig)
let vdd_v     = v(vcell)
set wr_singlescale
wrdata rclamp_edge_wave.txt clamp_ma trigger_v vdd_v

* 10 ns is point 100 of the grid
let wave_clamp_ma = clamp_ma[100]
let wave_time_ns  = 1e9 * time[100]
echo "wave_clamp_ma = $&wave_clamp_ma"
echo "wave_time_ns = $&wave_time_ns"
.endc

.end
