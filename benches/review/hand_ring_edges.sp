* hand_ring_edges.sp    ring slew measurements for the hand checks
* ----------------------------------------------------------------------------
* Second-simulation lines for a hand check, added by run.sh to a copy of the
* ring deck ahead of its .endc. They set the input ramps of hand_stage.sp.

* stage1 slews, 20-80 %, 10th period
meas tran rise_20  when v(stage1)=0.66  rise=10
meas tran rise_80  when v(stage1)=2.64  rise=10
meas tran fall_80  when v(stage1)=2.64  fall=10
meas tran fall_20  when v(stage1)=0.66  fall=10
let slew_rise = rise_80 - rise_20
let slew_fall = fall_20 - fall_80
print slew_rise slew_fall
