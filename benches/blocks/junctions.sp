hurpi junctions: project well-junction cards against the kit's
.include $ROOT/cells/hurpi_wells.spice

* each pair reverse-biased at the off-state well bias, kit card first
vwell well 0 {vdd}
vbody body 0 dc 0 ac 1
vsub sub 0 dc 0 ac 1

* p-well to deep n-well, one tx device
xkit_pw body_kit well sky130_fd_pr__model__parasitic__diode_pw2dn area=760 perim=118
vkit_pw body body_kit 0
xown_pw body_own well hurpi_pw2dn area=760 perim=118
vown_pw body body_own 0

* deep n-well to substrate, one tx unit
xkit_ps sub_kit well sky130_fd_pr__model__parasitic__diode_ps2dn area=1892 perim=174
vkit_ps sub sub_kit 0
xown_ps sub_own well hurpi_ps2dn area=1892 perim=174
vown_ps sub sub_own 0

.control
set num_threads=1
op
let kit_pw_leak_pa = -1e12*i(vkit_pw)
let own_pw_leak_pa = -1e12*i(vown_pw)
let kit_ps_leak_pa = -1e12*i(vkit_ps)
let own_ps_leak_pa = -1e12*i(vown_ps)
let pw_leak_ratio = own_pw_leak_pa/kit_pw_leak_pa
let ps_leak_ratio = own_ps_leak_pa/kit_ps_leak_pa
echo "kit_pw_leak_pa = $&kit_pw_leak_pa"
echo "own_pw_leak_pa = $&own_pw_leak_pa"
echo "kit_ps_leak_pa = $&kit_ps_leak_pa"
echo "own_ps_leak_pa = $&own_ps_leak_pa"
echo "pw_leak_ratio = $&pw_leak_ratio"
echo "ps_leak_ratio = $&ps_leak_ratio"

ac lin 1 2.45e9 2.45e9
let omega = 2*pi*2.45e9
let kit_pw_ff = 1e15*imag(i(vkit_pw))/omega
let own_pw_ff = 1e15*imag(i(vown_pw))/omega
let kit_ps_ff = 1e15*imag(i(vkit_ps))/omega
let own_ps_ff = 1e15*imag(i(vown_ps))/omega

* ratios, own card over kit card
let pw_cap_ratio = own_pw_ff/kit_pw_ff
let ps_cap_ratio = own_ps_ff/kit_ps_ff
echo "kit_pw_ff = $&kit_pw_ff"
echo "own_pw_ff = $&own_pw_ff"
echo "kit_ps_ff = $&kit_ps_ff"
echo "own_ps_ff = $&own_ps_ff"
echo "pw_cap_ratio = $&pw_cap_ratio"
echo "ps_cap_ratio = $&ps_cap_ratio"
.endc
.end
