lumen-leak m1 inversion coefficient at vbias

xsense sense gate 0 ll_sense
vsense sense_source 0 0.2
rsense sense_source sense 1k
vgate gate_source 0 0
rgate gate_source gate 1k

.control
* weak-inversion gm/id is the peak of the slope of ln(id); ic follows from its fall at vbias (ekv)
dc vgate -0.2 0.25 0.005
let id = -i(vsense)
let slope = deriv(ln(id))
let peak = vecmax(slope)
meas dc at_bias find slope at=0.125
let ratio = at_bias/peak
let ic_vbias = ((2/ratio - 1)^2 - 1)/4
print ic_vbias
.endc
.end
