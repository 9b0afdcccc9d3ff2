* OTA drive current testbench

* Supply, analog ground and bias current
.include benches/lib/ibias.sp
Vsupply vsupply 0 dc {vdd}
Rsupply vsupply vdd 0.5
Vground agsource 0 dc 0.9
Rground agsource ag 100
xsource ibias vdd 0 ibias_source

* Bias generator on the same supply
Xbias ibias ag vbn vbp vcn vcp vntri vptri vsw vdd 0 bias

* Drive current against a DC input, output held at AG
* The OTA has a bench of its own, because beside the ota bench's five 1 TOhm loops the sweep's
* points failed to converge in runs with one threshold shifted.
Xotadrive ag inndrive outdrive vbn vbp vcn vcp vntri vptri vdd 0 ota
Vdrive inndrive ag dc 0
Vhelddrive outdrive 0 dc 0.9

.control
set num_threads=1

echo "drive: current from -0.4 V to 0.4 V of input"
* Sweep INN in 50 mV steps, so index 0 is -0.4 V, 8 is 0 and 16 is 0.4 V.
* A falling INN makes the OTA source current, which enters Vhelddrive.
dc vdrive -0.4 0.4 0.05
let drive = i(vhelddrive)*1e6
let upsmall = drive[6]
let uplarge = drive[0]
let uprise = drive[0] - drive[1]
let downsmall = -drive[10]
let downlarge = -drive[16]
let downrise = drive[15] - drive[16]
let slewup = drive[2]
let slewdown = -drive[14]
let ratiosmall = upsmall/downsmall
let ratiolarge = uplarge/downlarge
let slewratio = slewup/slewdown
echo "drive_up_small_ua = $&upsmall"
echo "drive_down_small_ua = $&downsmall"
echo "drive_up_large_ua = $&uplarge"
echo "drive_down_large_ua = $&downlarge"
echo "drive_up_rise_ua = $&uprise"
echo "drive_down_rise_ua = $&downrise"
echo "drive_ratio = $&ratiosmall"
echo "drive_ratio = $&ratiolarge"
echo "slew_up_ua = $&slewup"
echo "slew_down_ua = $&slewdown"
echo "slew_ratio = $&slewratio"
.endc

.end
