* Regulated-cascode mirrors

.include ../build/netlist/mirror_n_core.spice
.include ../build/netlist/mirror_n_amp.spice
.include ../build/netlist/mirror_p_core.spice
.include ../build/netlist/mirror_p_amp.spice

* PMOS mirror
* The core holds the critical pair, its crossbar, the cascodes and the matching capacitors,
* and is drawn. The regulation amplifier, replica, floor and power-down clamp stay schematic.
.subckt mirror_p vdd vss in out vbn vbp pa pb reg casc bias_en
xcore vdd in out drain_in drain_out bias_casc casc pa pb mirror_p_core
xamp vdd vss in drain_in drain_out bias_casc vbn vbp reg bias_en mirror_p_amp
.ends

* NMOS mirror
.subckt mirror_n vdd vss in out vbn vbp na nb reg casc bias_en
xcore vss in out drain_in drain_out bias_casc casc na nb mirror_n_core
xamp vdd vss in drain_in drain_out bias_casc vbn vbp reg bias_en mirror_n_amp
.ends
