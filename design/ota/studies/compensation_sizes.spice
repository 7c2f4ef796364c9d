* Rz length and Cc unit size for ota_compensation at tt, 27 C
* run from any folder: ngspice -b design/ota/studies/compensation_sizes.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param lrz=1 wcc=1

* two lengths and two sides for the fit
VR2 r2 0 dc 1
XR2 r2 0 0 sky130_fd_pr__res_high_po_0p69 l=2
VR6 r6 0 dc 1
XR6 r6 0 0 sky130_fd_pr__res_high_po_0p69 l=6
VC5 c5 0 dc 0 ac 1
XC5 c5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
VC10 c10 0 dc 0 ac 1
XC10 c10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* chosen sizes
VRZ rz 0 dc 1
XRZ rz 0 0 sky130_fd_pr__res_high_po_0p69 l={lrz}
VCC cc 0 dc 0 ac 1
XCC cc 0 sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} m=4

.control
set num_threads=1

* R is linear in l, one head term plus the body
op
let r2 = -1/i(VR2)
let r6 = -1/i(VR6)
let l_exact = 2 + 4*(2500 - r2)/(r6 - r2)
* round to even hundredths, so that half of each lands on the 0.005 um grid
let rz_l = 0.02*floor(l_exact/0.02 + 0.5)
set l_exact = "$&l_exact"
set rz_l = "$&rz_l"

* sqrt(C) is linear in the side of a square MIM, four units give 0.6 pF
ac lin 1 1e6 1e6
let c5 = -imag(i(VC5))/(2*pi*1e6)
let c10 = -imag(i(VC10))/(2*pi*1e6)
let w_exact = 5 + 5*(sqrt(0.6e-12/4) - sqrt(c5))/(sqrt(c10) - sqrt(c5))
let cc_w = 0.02*floor(w_exact/0.02 + 0.5)
set w_exact = "$&w_exact"
set cc_w = "$&cc_w"

* figures at the chosen sizes
alterparam lrz = $rz_l
alterparam wcc = $cc_w
reset
op
let rz_ohm = -1/i(VRZ)
set rz_ohm = "$&rz_ohm"
ac lin 1 1e6 1e6
let cc_ff = -imag(i(VCC))/(2*pi*1e6)*1e15
set cc_ff = "$&cc_ff"

echo "rz_l_exact_um = $l_exact"
echo "cc_w_exact_um = $w_exact"
echo "rz_l_um = $rz_l"
echo "cc_w_um = $cc_w"
echo "rz_ohm = $rz_ohm"
echo "cc_ff = $cc_ff"
.endc
.end
