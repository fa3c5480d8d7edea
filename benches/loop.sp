Loop gains of the conveyor by Tian's method
.include fixture.spice

* Breaks
* The main loop breaks between the OTA output (regm) and the follower gates (cascm), each
* mirror's regulation loop between its amplifier (reg) and its output cascode's gate (casc).
* Each break has a series voltage injection and a shunt current injection on its driving side.
* The loop gain follows from one run with each, T = (vy iv - vx (1 + iv)) / (vx iv + vy (1 - iv)).
.param vm=0 im=0 vp=0 ip=0 vn=0 in=0 connected=1
xdut vdd 0 vref we out ibias bias_en connect swap regm cascm regp cascp regn cascn vref conveyor_core_open
vinject_m cascm regm dc 0 ac {vm}
iinject_m 0 regm dc 0 ac {im}
vinject_p cascp regp dc 0 ac {vp}
iinject_p 0 regp dc 0 ac {ip}
vinject_n cascn regn dc 0 ac {vn}
iinject_n 0 regn dc 0 ac {in}

* Core enables through 500 Ohm
rbias_en bias_en_source bias_en 500
rconnect connect_source connect 500
rswap swap_source swap 500

* Static controls
* The swap phase is held low; connected=0 gives the pre-connect state.
vbias_en bias_en_source 0 {vdd}
vconnect connect_source 0 {connected*vdd}
vswap swap_source 0 0

.control
* Operating point and OTA swing
op
let vgate = v(regm)
let ota_swing_margin_mv = 1000*(vdd - vgate - 0.2)
if vgate - 0.2 < vdd - vgate - 0.2
  let ota_swing_margin_mv = 1000*(vgate - 0.2)
end
print vgate ota_swing_margin_mv

* Cases
* 1 to 3: main loop with Rs of 100 Ohm, 1 kOhm, 10 kOhm; 4: main loop before connection;
* 5 and 6: the PMOS and NMOS mirrors' regulation loops, connected with Rs of 1 kOhm.
foreach case 1 2 3 4 5 6
  set side = m
  alterparam connected=1
  alterparam rs=1000
  if $case = 1
    alterparam rs=100
  end
  if $case = 3
    alterparam rs=10000
  end
  if $case = 4
    alterparam connected=0
  end
  if $case = 5
    set side = p
  end
  if $case = 6
    set side = n
  end

  * Voltage injection, then current injection
  alterparam v$side=1
  alterparam i$side=0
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
  alterparam i$side=0

  * Phase margin at every unity crossing
  * With no unity crossing the loop gain stays below one, so 180 stands for no phase limit.
  let mag = abs(t)
  let phase = cph(t)*180/pi
  let k = 1
  let pm = 180
  while k < length(mag)
    if (mag[k-1] - 1)*(mag[k] - 1) <= 0 and 180 + phase[k] < pm
      let pm = 180 + phase[k]
    end
    let k = k + 1
  end
  let peak_gain_db = db(vecmax(mag))
  echo "loop case $case"
  print peak_gain_db
  if $case < 5
    let phase_margin_deg = pm
    print phase_margin_deg
  else
    let mirror_margin_deg = pm
    print mirror_margin_deg
  end
end
.endc
