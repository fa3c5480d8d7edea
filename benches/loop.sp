Loop gains of the conveyor by Tian's method
.include fixture.spice

* Breaks
* Each break has a series voltage injection and a shunt current injection on its driving side.
* The loop gain follows from one run with each, T = (vy iv - vx (1 + iv)) / (vx iv + vy (1 - iv)).
.param vm=0 im=0 vp=0 ip=0 vn=0 in=0 connected=1
xdut vdd 0 vref we out ibias bias_en connect swap ota_out fol_gate regp cascp regn cascn conveyor_core_open
vinject_m fol_gate ota_out dc 0 ac {vm}
iinject_m 0 ota_out dc 0 ac {im}
vinject_p cascp regp dc 0 ac {vp}
iinject_p 0 regp dc 0 ac {ip}
vinject_n cascn regn dc 0 ac {vn}
iinject_n 0 regn dc 0 ac {in}

* Static controls
* The swap phase is held low; connected=0 gives the pre-connect state.
vbias_en bias_en_source 0 {vdd}
vconnect connect_source 0 {connected*vdd}
vswap swap_source 0 0

.control
let margins = vector(0)
let mirror = vector(0)

* Operating point and OTA swing
op
let vgate = v(ota_out)
let ota_swing_margin_mv = 1000*(vdd - vgate - 0.2)
if vgate - 0.2 < vdd - vgate - 0.2
  let ota_swing_margin_mv = 1000*(vgate - 0.2)
end
print vgate ota_swing_margin_mv

* Main loop for each Rs, then before connection (state 0)
foreach state 100 1000 10000 0
  if $state = 0
    alterparam connected=0
    alterparam rs=1000
  else
    alterparam rs=$state
  end
  alterparam vm=1
  alterparam im=0
  reset
  ac dec 20 1m 1g
  set first = $curplot
  let vx = v(ota_out)
  let vy = v(fol_gate)
  alterparam vm=0
  alterparam im=1
  reset
  ac dec 20 1m 1g
  let iv = i(vinject_m)
  let vx = {$first}.vx
  let vy = {$first}.vy
  let t = (vy*iv - vx*(1 + iv))/(vx*iv + vy*(1 - iv))
  let mag = abs(t)
  let phase = cph(t)*180/pi
  let k = 1
  let pm = 180
  * With no unity crossing the loop gain stays below one, so 180 stands for no phase limit.
  while k < length(mag)
    if (mag[k-1] - 1)*(mag[k] - 1) <= 0 and 180 + phase[k] < pm
      let pm = 180 + phase[k]
    end
    let k = k + 1
  end
  let peak_gain_db = db(vecmax(mag))
  echo "loop case $state"
  print pm peak_gain_db
  let phase_margin_deg = pm
  print phase_margin_deg
  alterparam im=0
end

* Mirror regulation loops, connected with Rs of 1 kOhm
alterparam connected=1
alterparam rs=1000
foreach side p n
  alterparam v$side=1
  reset
  ac dec 20 1m 1g
  set first = $curplot
  let vx = v(reg$side)
  let vy = v(casc$side)
  alterparam v$side=0
  alterparam i$side=1
  reset
  ac dec 20 1m 1g
  let iv = i(vinject_$side)
  let vx = {$first}.vx
  let vy = {$first}.vy
  let t = (vy*iv - vx*(1 + iv))/(vx*iv + vy*(1 - iv))
  let mag = abs(t)
  let phase = cph(t)*180/pi
  let k = 1
  let pm = 180
  * With no unity crossing the loop gain stays below one, so 180 stands for no phase limit.
  while k < length(mag)
    if (mag[k-1] - 1)*(mag[k] - 1) <= 0 and 180 + phase[k] < pm
      let pm = 180 + phase[k]
    end
    let k = k + 1
  end
  echo "mirror loop $side"
  let mirror_margin_deg = pm
  print mirror_margin_deg
  alterparam i$side=0
end
.endc
