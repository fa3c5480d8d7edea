Noise method known answer with R_iso alone
* The noise bench's sensing around an ideal conveyor: a noiseless source holds sense at
* vref, R_iso (10 kOhm) is the only noisy element, and the electrode is the Randles cell
* with noiseless resistors. The input-referred noise from 1 Hz to 1 kHz is
* sqrt(4kTR) 2 pi Cdl sqrt((f2^3 - f1^3)/3), 1.48 pA at 27 C.
.param iin=10n
.param rct='0.1/iin'
vhold sense 0 0.9
vsense_out sense isolated 0
riso isolated we 10k
vsense_in we cell 0
rcell cell dl 1k noisy=0
cdl dl counter 1n
rct dl counter {rct} noisy=0
vcounter counter 0 0.8
fsense 0 sensed vsense_out 1
rsensed sensed 0 1 noisy=0
iinput 0 we dc 0 ac 1
.control
noise v(sensed) iinput dec 20 1 1k 1
let input_noise_pa = 1e12*inoise_total
print input_noise_pa
.endc
.end
