* OTA parameters for the filter model

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/ibias.sp

* Run .noise with the sparse solver, because KLU breaks it
.options sparse

* Supply, analog ground and bias current
Vsupply vsupply 0 dc {vdd} ac 0
Rsupply vsupply vdd 0.5
Vground agsource 0 dc 0.9 ac 0
Rground agsource ag 100
xsource ibias vdd 0 ibias_source
Xbias ibias ag vbn vbp vcn vcp vntri vptri vsw vdd 0 bias

* Build loads from 0.1 pF kit MIM units
.subckt unitcap a b
Xunit a b sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends unitcap
.subckt cap5 a b
X1 a b unitcap
X2 a b unitcap
X3 a b unitcap
X4 a b unitcap
X5 a b unitcap
.ends cap5
.subckt cap9 a b
X1 a b cap5
X2 a b unitcap
X3 a b unitcap
X4 a b unitcap
X5 a b unitcap
.ends cap9
.subckt cap20 a b
X1 a b cap5
X2 a b cap5
X3 a b cap5
X4 a b cap5
.ends cap20
.subckt cap23 a b
X1 a b cap20
X2 a b unitcap
X3 a b unitcap
X4 a b unitcap
.ends cap23
.subckt cap44 a b
X1 a b cap20
X2 a b cap20
X3 a b unitcap
X4 a b unitcap
X5 a b unitcap
X6 a b unitcap
.ends cap44

* Transconductance and input capacitance, output held at AG
Xgm ag inngm outgm vbn vbp vcn vcp vntri vptri vdd 0 ota
Vgm inngm ag dc 0 ac 0
Vheldgm outgm 0 dc 0.9

* Output conductance, input at AG
Xout ag innout outout vbn vbp vcn vcp vntri vptri vdd 0 ota
Vinout innout ag dc 0
Vheldout outout 0 dc 0.9 ac 0

* Drive current against the input, output held at AG
* Ramp the input slowly in a transient instead of a DC sweep, because every DC point fell back
* to gmin stepping and cost 0.7 s. The ramp of 10 mV in 100 ns stays quasi-static.
Xdrive ag inndrive outdrive vbn vbp vcn vcp vntri vptri vdd 0 ota
Vdrive inndrive ag dc 0 pwl(0 -0.4 1u -0.4 9u 0.4)
Vhelddrive outdrive 0 dc 0.9

* Input-referred supply gain, OTA as a follower into the ADC's 2 pF
Xfollow ag follow follow vbn vbp vcn vcp vntri vptri vdd 0 ota
Xfollowload follow 0 cap20

* OTA1 integrating in P1, switches as noiseless resistors
* Hold the summing node's DC level through 1 TOhm, which is open above 1 Hz.
Xota1 ag sum1 out1 vbn vbp vcn vcp vntri vptri vdd 0 ota
Rdc1 out1 sum1 1T noisy=0
Xca1 sum1 out1 cap23
Rs1a sum1 n1a 1k noisy=0
Xc1a n1a m1a cap5
Rs1b m1a ag 1k noisy=0
Rs1c sum1 n1c 1k noisy=0
Xc1c n1c m1c cap5
Rs1d m1c ag 1k noisy=0
Xcl1 out1 0 cap44
Rs1e out1 n1e 1k noisy=0
Xc1e n1e m1e cap5
Rs1f m1e ag 1k noisy=0

* OTA2 integrating in P2 into the ADC
Xota2 ag sum2 out2 vbn vbp vcn vcp vntri vptri vdd 0 ota
Rdc2 out2 sum2 1T noisy=0
Xcb2 sum2 out2 cap9
Rs2a sum2 n2a 1k noisy=0
Xc2a n2a m2a cap5
Rs2b m2a out2 1k noisy=0
Rs2c sum2 n2c 1k noisy=0
Xc2c n2c m2c cap5
Rs2d m2c ag 1k noisy=0
Xadc2 out2 0 cap20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "model: OTA drive current from -0.4 V to 0.4 V of input"
tran 0.1u 9u 0 0.1u
linearize
let input = v(inndrive) - v(ag)
let drive = i(vhelddrive)
wrdata drive.txt input drive

echo "model: OTA small-signal figures"
alter vgm acmag = 1
ac dec 10 1 1meg
let gm = i(vheldgm)
let cin = abs(imag(i(vgm)))/(2*pi*frequency)
wrdata gm.txt gm cin
alter vgm acmag = 0
alter vheldout acmag = 1
ac dec 10 1 1meg
let gout = -i(vheldout)
wrdata gout.txt gout
alter vheldout acmag = 0

echo "model: OTA and early-switch gate supply gains"
alter vsupply acmag = 1
ac dec 10 1k 2.5meg
let supply = v(follow)/v(vdd)
let gate = v(vsw)/v(vdd)
wrdata supply.txt supply gate
alter vsupply acmag = 0

echo "model: OTA noise in each integrating network"
* Name the input source with an AC value, or ngspice runs .noise and keeps no plot
noise v(out1) vground dec 20 1k 10g
setplot previous
wrdata noise1.txt onoise_spectrum
noise v(out2) vground dec 20 1k 10g
setplot previous
wrdata noise2.txt onoise_spectrum
echo "model: OTA block done"
.endc

.end
