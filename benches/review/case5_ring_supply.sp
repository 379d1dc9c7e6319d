* case5_ring_supply.sp    review case 5, hinv_x2 ring supply current
* ----------------------------------------------------------------------------
* Schematic-level study of review case 5, the ring oscillator cannot be stopped.

.lib cornerMOShv.lib mos_tt
.include ../../schematics/hinv_x2.spice
.temp 25

* supply
VDD      vdd      0         3.3

* ring, 31 stages
X1       stage31  stage1    vdd 0 hinv_x2
X2       stage1   stage2    vdd 0 hinv_x2
X3       stage2   stage3    vdd 0 hinv_x2
X4       stage3   stage4    vdd 0 hinv_x2
X5       stage4   stage5    vdd 0 hinv_x2
X6       stage5   stage6    vdd 0 hinv_x2
X7       stage6   stage7    vdd 0 hinv_x2
X8       stage7   stage8    vdd 0 hinv_x2
X9       stage8   stage9    vdd 0 hinv_x2
X10      stage9   stage10   vdd 0 hinv_x2
X11      stage10  stage11   vdd 0 hinv_x2
X12      stage11  stage12   vdd 0 hinv_x2
X13      stage12  stage13   vdd 0 hinv_x2
X14      stage13  stage14   vdd 0 hinv_x2
X15      stage14  stage15   vdd 0 hinv_x2
X16      stage15  stage16   vdd 0 hinv_x2
X17      stage16  stage17   vdd 0 hinv_x2
X18      stage17  stage18   vdd 0 hinv_x2
X19      stage18  stage19   vdd 0 hinv_x2
X20      stage19  stage20   vdd 0 hinv_x2
X21      stage20  stage21   vdd 0 hinv_x2
X22      stage21  stage22   vdd 0 hinv_x2
X23      stage22  stage23   vdd 0 hinv_x2
X24      stage23  stage24   vdd 0 hinv_x2
X25      stage24  stage25   vdd 0 hinv_x2
X26      stage25  stage26   vdd 0 hinv_x2
X27      stage26  stage27   vdd 0 hinv_x2
X28      stage27  stage28   vdd 0 hinv_x2
X29      stage28  stage29   vdd 0 hinv_x2
X30      stage29  stage30   vdd 0 hinv_x2
X31      stage30  stage31   vdd 0 hinv_x2

* Hold one node low for the operating point, so the ring starts at once
* instead of waiting on noise from the balanced point.
.ic v(stage1)=0

.control
set num_threads=1

* 80 ns, 5 ps fixed maximum step
tran 5p 80n 0 5p
meas tran start  when v(stage1)=1.65 rise=3
meas tran stop   when v(stage1)=1.65 rise=23
meas tran supply avg  i(vdd)  from=start to=stop
let frequency = 20 / (stop - start)
let supply_i  = -supply
print frequency supply_i
meas tran swing_max max v(stage1) from=start to=stop
meas tran swing_min min v(stage1) from=start to=stop
.endc

.end
