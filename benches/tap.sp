* tap: current between the rails and the capacitance it adds to them
xdc vgnd vdc ocpla__tap
xramp vgnd vramp ocpla__tap
vvgnd vgnd 0 0
vvdc vdc 0 {vdd}
vvramp vramp 0 pwl(0 0 1n {vdd})
.control
op
let leak_pa = -i(vvdc) * 1e12
echo "leak_pa = $&leak_pa"
tran 2p 1.5n
meas tran charge integ i(vvramp) from=0 to=1.4n
meas tran swing find v(vramp) at=1.4n
let rail_cap_ff = -charge / swing * 1e15
echo "rail_cap_ff = $&rail_cap_ff"
.endc
.end
