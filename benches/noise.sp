Input-referred current noise in both swap states
.include fixture.spice
.param swap_level=0

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core

* Core enables through 500 Ohm
rbias_en bias_en_source bias_en 500
rconnect connect_source connect 500
rswap swap_source swap 500

vbias_en bias_en_source 0 {vdd}
vconnect connect_source 0 {vdd}
vswap swap_source 0 {swap_level*vdd}

* Output current into a noiseless 1 Ohm
fsense 0 sensed vsense_out 1
rsensed sensed 0 1 noisy=0

* Input current at the electrode
iinput 0 we dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach level 0 1
  alterparam swap_level=$level
  reset
  noise v(sensed) iinput dec 20 1 1k 1
  let input_noise_pa = 1e12*inoise_total
  echo "swap phase $level"
  print input_noise_pa

  * Write the density curve
  * The spectrum is in the plot before the integrated noise, which is the current one.
  setplot previous
  wrdata noise_{$level}.dat inoise_spectrum
end
.endc
