OTA block bench: open-loop gain, output pole and noise into the electrode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/ota.spice
.param vdd=1.8 vo=0.9 cload=0.3p

* Supply and bias lines
vsupply vdd 0 {vdd}
ibias_p vbp 0 100n
xunit_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_n vdd vbn 100n
xunit_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ecascode vbnc 0 vol='v(vbn) + 0.25'

* DC feedback through a 1 s low-pass sets out to vo
vinp inp 0 dc {vdd/2} ac 1
rfeedback out filtered 1G noisy=0
cfeedback filtered 0 1
einn inn 0 vol='v(filtered) - vo + vdd/2'
cload out 0 {cload}

xota vdd 0 inp inn out vbp vbnc vdd ota

.control
set num_threads=1
foreach level 0.25 0.45 0.9 1.3 1.4 1.45
  alterparam vo=$level
  reset
  op
  let supply_ua = -1e6*i(vsupply)
  echo "out at $level V"
  print supply_ua
  ac dec 20 1 100meg
  meas ac a0_db find vdb(out) at=1
  let corner_db = a0_db - 3
  meas ac pole_hz when vdb(out)=corner_db
  meas ac unity_hz when vdb(out)=0
end

* Voltage noise into the 1 nF electrode from 1 Hz to 1 kHz
alterparam vo=1.3
reset
noise v(out) vinp dec 20 1 1k
setplot noise1
let current = inoise_spectrum*2*pi*frequency*1e-9
let power = current^2
let k = 1
let total = 0
while k < length(power)
  let total = total + 0.5*(power[k] + power[k-1])*(frequency[k] - frequency[k-1])
  let k = k + 1
end
let electrode_noise_pa = 1e12*sqrt(total)
print electrode_noise_pa
.endc
.end
