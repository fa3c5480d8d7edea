OTA block bench: open-loop gain, output pole and noise into the electrode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/ota.spice
.param vdd=1.8 vo=0.9 cload=30f

* Supply and bias lines
* vbnc comes from the bias cell's stack of two long diodes, which sets the fold voltage.
vsupply vdd 0 {vdd}
ibias_p vbp 0 100n
xunit_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_c vdd vbnc 100n
xstack_top vbnc vbnc stack 0 sky130_fd_pr__nfet_01v8 L=20 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstack_bottom stack vbnc 0 0 sky130_fd_pr__nfet_01v8 L=20 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DC feedback through a 1 s low-pass sets out to vo
* cload stands for the follower gates and the wire to them.
vinp inp 0 dc {vdd/2} ac 1
rfeedback out filtered 1G noisy=0
cfeedback filtered 0 1
einn inn 0 vol='v(filtered) - vo + vdd/2'
cload out 0 {cload}

xota vdd 0 inp inn out vbp vbnc vdd ota

.control
set num_threads=1

* Gain and output pole over the output range
foreach level 0.25 0.4 0.9 1.3 1.45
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
  let pole_rad_s = 2*pi*pole_hz
  print pole_rad_s
end

* Voltage noise into the 1 nF electrode from 1 Hz to 1 kHz
* The output sits where the follower gates rest at +10 nA. After the noise run the current
* plot holds the integrated noise, so the spectra are one plot back.
alterparam vo=1.22
reset
noise v(out) vinp dec 40 1 1k
setplot previous
let current = inoise_spectrum*2*pi*frequency*1e-9
let density = current^2
let k = 1
let total = 0
while k < length(density)
  let total = total + 0.5*(density[k] + density[k-1])*(frequency[k] - frequency[k-1])
  let k = k + 1
end
let electrode_noise_pa = 1e12*sqrt(total)
let vn_1hz_nv = 1e9*inoise_spectrum[0]
let vn_1khz_nv = 1e9*inoise_spectrum[length(inoise_spectrum) - 1]
print electrode_noise_pa vn_1hz_nv vn_1khz_nv
.endc
.end
