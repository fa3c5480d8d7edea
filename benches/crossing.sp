Conveyor output through the zero crossing of the cell current
.include fixture.spice
.param iin=0

* Cell current
* 800 us at +20 nA with the swap running, a ramp to -20 nA at 1 nA per swap period, and one
* period at -20 nA, by which the post script tells a whole record from a truncated one.
.param rramp=5Meg istart=20n istop=-20n tramp=1m tspan=4m

.include top_drive.spice

* Ramped charge transfer
* The fixture's own Rct is left open (iin=0), and a second one runs from the double layer to a
* ramped source. Cdl stays on the fixed counter, because ramping its far side would add a
* 50 nA charging current to the cell.
rramp dl ramp {rramp}
vramp ramp 0 PWL(0 {vdd/2 - istart*rramp} {tramp} {vdd/2 - istart*rramp}
+ {tramp + tspan} {vdd/2 - istop*rramp})

* Programmed current
* An ideal replica of the charge-transfer branch from vref gives the current that the cell
* draws when we sits exactly at vref.
vprogram vref replica 0
rprogram replica ramp {rramp}

.control
set wr_singlescale
set wr_vecnames

* Print times to 12 digits
* At 9 digits, two steps of reltol 1e-4 can print the same time, which the measurement refuses.
set numdgt=12
save v(xdut.xtop.swap) vsense_in#branch vsense_out#branch vprogram#branch
tran 20n 5101u 0 250n
wrdata crossing.dat v(xdut.xtop.swap) i(vsense_in) i(vsense_out) i(vprogram)
.endc
