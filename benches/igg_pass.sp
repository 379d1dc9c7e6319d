* igg_pass    input clamp passing a 50 MHz square wave, and its leakage
* ----------------------------------------------------------------------------
* A square wave from 0 V to the corner's supply at 50 MHz, with 0.1 ns
* edges, drives PAD from 50 ohm, and CORE carries the 100 fF of a receiver.
* The delay runs from the source's 50 % crossing to CORE's, on the second
* period, and the figure is the slower of the rise and the fall.  A second
* copy has PAD held at the corner's supply, and its leakage is the current
* into PAD once the first period has passed.  The step is at most 20 ps; at
* 5 ps the delay at tt came out 0.3 % shorter, in three times the run time.

.param rsource = 50
.param cload   = 100f
.param period  = 20n
.param edge    = 0.1n

* supplies
VVDD     vdd      0      {vdd}
VVSS     vss      0      0

* square wave from 50 ohm, CORE loaded
VSQUARE  source   0      pulse(0 {vdd} 0 {edge} {edge} '0.5*period-edge' {period})
RSOURCE  source   pad    {rsource}
XDUT     pad      core   vdd  vss  igg
CLOAD    core     0      {cload}

* PAD held at the supply
VHOLD    hold     0      {vdd}
XLEAK    hold     held   vdd  vss  igg
CHELD    held     0      {cload}

.tran 5p '2*period' 0 20p

.meas tran rise_s   TRIG v(source) VAL='0.5*vdd' RISE=2 TARG v(core) VAL='0.5*vdd' RISE=2
.meas tran fall_s   TRIG v(source) VAL='0.5*vdd' FALL=2 TARG v(core) VAL='0.5*vdd' FALL=2
.meas tran leak_a   FIND i(vhold) AT='2*period'
.meas tran rise_ns  PARAM='1e9*rise_s'
.meas tran fall_ns  PARAM='1e9*fall_s'
.meas tran delay_ns PARAM='max(rise_ns, fall_ns)'
.meas tran leak_na  PARAM='-1e9*leak_a'

.end
