* hand_stage.sp    hinv_x2 fan-out-1 stage, delay and supply charge
* ----------------------------------------------------------------------------
* Second simulation for the hand checks of the ring frequency and supply current.

.lib cornerMOShv.lib mos_tt
.include ../../schematics/hinv_x2.spice
.temp 25

* Input ramps take the 20-80 % slews of stage1 in the ring (case5_ring_edges
* run of run.sh), stretched to the full swing.
.param slew_rise = 61.5p
.param slew_fall = 39.1p
.param edge_rise = {slew_rise/0.6}
.param edge_fall = {slew_fall/0.6}

* supplies, stage under test on its own source
VDD      vdd      0         3.3
VSTAGE   vstage   0         3.3

* input ramp, 4 ns period
VIN      in       0         pulse(0 3.3 0.5n {edge_rise} {edge_fall} {2n-edge_rise} 4n)

* stage under test, its load and the load's load
XSTAGE   in       out       vstage 0 hinv_x2
XLOAD    out      load      vdd    0 hinv_x2
XNEXT    load     next      vdd    0 hinv_x2

.control
set num_threads=1

* 8.5 ns, 1 ps fixed maximum step
tran 1p 8.5n 0 1p

* 50 % delays, second period
meas tran in_rise   when v(in)=1.65   rise=2
meas tran out_fall  when v(out)=1.65  fall=2
meas tran in_fall   when v(in)=1.65   fall=2
meas tran out_rise  when v(out)=1.65  rise=2
let delay_fall     = out_fall - in_rise
let delay_rise     = out_rise - in_fall
let stage_delay    = (delay_fall + delay_rise) / 2
let ring_frequency = 1 / (2 * 31 * stage_delay)
print delay_fall delay_rise stage_delay ring_frequency

* output slews, 20-80 %
meas tran out_r20   when v(out)=0.66  rise=2
meas tran out_r80   when v(out)=2.64  rise=2
meas tran out_f80   when v(out)=2.64  fall=2
meas tran out_f20   when v(out)=0.66  fall=2
let slew_out_rise = out_r80 - out_r20
let slew_out_fall = out_f20 - out_f80
print slew_out_rise slew_out_fall

* Supply charge of the stage over one period, scaled to 31 stages at the
* 300.1 MHz of case5_ring_supply.sp.
meas tran stage_q   integ i(vstage) from=4n to=8n
let charge      = -stage_q
let ring_supply = 31 * charge * 300.1e6
print charge ring_supply
.endc

.end
