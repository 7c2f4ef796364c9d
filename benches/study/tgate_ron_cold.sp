* transmission gate on-resistance at 1.4 V, cold against hot
* A study deck, not a sign-off bench. The process is the last word of the .lib line and of
* "set corner", and the loop in benches/study/README.md rewrites both for each process.
* The widths give at most 364 Ohm over 0.25 to 1.25 V at tt, 27 C, 1.5 V.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.4

* on-resistance fixture, out held 1 mV below in
vin in 0 0.75
ecopy copy 0 in 0 1
vdelta copy out 1m
xn in vdd out 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4
xp in 0 out vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8

* tracking fixture, full-scale 5 MHz into 1 pF per side
vtrackp trackp 0 sin(0.70 0.4 5e6)
vtrackn trackn 0 sin(0.70 -0.4 5e6)
xnp trackp vdd holdp 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4
xpp trackp 0 holdp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8
xnn trackn vdd holdn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4
xpn trackn 0 holdn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8
choldp holdp 0 1p
choldn holdn 0 1p

.control
set num_threads=1
set corner = tt

foreach celsius 0 85 27
  option temp=$celsius
  alter vdd dc=1.4
  set supply = "1v4"
  if $celsius = 27
    alter vdd dc=1.5
    set supply = "1v5"
  end
  set point = "{$corner}_{$celsius}c_{$supply}"

  * on-resistance sweep
  dc vin 0.25 1.25 0.01
  let ron = 1m/abs(i(vdelta))
  meas dc rmax max ron
  meas dc rmin min ron
  meas dc rmax_signal max ron from=0.30 to=1.10
  meas dc rmin_signal min ron from=0.30 to=1.10
  let spread = rmax - rmin
  let spread_signal = rmax_signal - rmin_signal

  * first-order spur, HD3 = 2 pi fin C dR / 4 with dR over 0.30 to 1.10 V
  let spur = 20*log10(2*pi*5e6*1e-12*spread_signal/4)

  echo "ron_max_ohm_$point = $&rmax"
  echo "ron_spread_ohm_$point = $&spread"
  echo "ron_spread_signal_ohm_$point = $&spread_signal"
  echo "spur_estimate_dbc_$point = $&spur"

  * tracking check, five periods after one settling period
  tran 0.1n 1.2u 0.2u 0.1n
  let held = v(holdp) - v(holdn)
  linearize held
  let phase = 2*pi*5e6*time
  let fundamental = sqrt(mean(held*sin(phase))^2 + mean(held*cos(phase))^2)
  let third = sqrt(mean(held*sin(3*phase))^2 + mean(held*cos(3*phase))^2)
  let fifth = sqrt(mean(held*sin(5*phase))^2 + mean(held*cos(5*phase))^2)
  let hd3 = 20*log10(third/fundamental)
  let hd5 = 20*log10(fifth/fundamental)
  echo "hd3_track_dbc_$point = $&hd3"
  echo "hd5_track_dbc_$point = $&hd5"
end
.endc
.end
