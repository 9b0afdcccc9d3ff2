* OTA loop and gain testbench

* Supply, analog ground and bias current
.include benches/lib/ibias.sp
Vsupply vsupply 0 dc {vdd} ac 0
Rsupply vsupply vdd 0.5
Vground agsource 0 dc 0.9
Rground agsource ag 100
xsource ibias vdd 0 ibias_source

* Bias generator on the same supply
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
.subckt cap10 a b
X1 a b cap5
X2 a b cap5
.ends cap10
.subckt cap20 a b
X1 a b cap10
X2 a b cap10
.ends cap20
.subckt cap22 a b
X1 a b cap20
X2 a b unitcap
X3 a b unitcap
.ends cap22
.subckt cap44 a b
X1 a b cap22
X2 a b cap22
.ends cap44
.subckt cap23 a b
X1 a b cap20
X2 a b unitcap
X3 a b unitcap
X4 a b unitcap
.ends cap23

* Hold each summing node's DC level through 1 TOhm and break each loop at INN
* with a series voltage source, because the OTA gate is the high-impedance side.

* Case 1, OTA1 integrating
Xota1 ag inn1 out1 vbn vbp vcn vcp vntri vptri vdd 0 ota
Vinject1 inn1 sum1 dc 0 ac 0
Rdc1 out1 inn1 1T
Xca1 sum1 out1 cap23
Rs1a sum1 n1a 1k
Xc1a n1a m1a cap5
Rs1b m1a ag 1k
Rs1c sum1 n1c 1k
Xc1c n1c m1c cap5
Rs1d m1c ag 1k
Xcl1 out1 0 cap44
Rs1e out1 n1e 1k
Xc1e n1e m1e cap5
Rs1f m1e ag 1k

* Case 2, OTA1 holding
Xota2 ag inn2 out2 vbn vbp vcn vcp vntri vptri vdd 0 ota
Vinject2 inn2 sum2 dc 0 ac 0
Rdc2 out2 inn2 1T
Xca2 sum2 out2 cap23
Xcl2 out2 0 cap44

* Case 3, OTA2 integrating
Xota3 ag inn3 out3 vbn vbp vcn vcp vntri vptri vdd 0 ota
Vinject3 inn3 sum3 dc 0 ac 0
Rdc3 out3 inn3 1T
Xcb3 sum3 out3 cap9
Rs3a sum3 n3a 1k
Xc3a n3a m3a cap5
Rs3b m3a out3 1k
Rs3c sum3 n3c 1k
Xc3c n3c m3c cap5
Rs3d m3c ag 1k
Xadc3 out3 0 cap20

* Case 4, OTA2 holding
Xota4 ag inn4 out4 vbn vbp vcn vcp vntri vptri vdd 0 ota
Vinject4 inn4 sum4 dc 0 ac 0
Rdc4 out4 inn4 1T
Xcb4 sum4 out4 cap9
Xadc4 out4 0 cap20
Rs4a out4 n4a 1k
Xc4a n4a m4a cap5
Rs4b m4a ag 1k
Rs4c out4 n4c 1k
Xhold4 n4c 0 cap20

* Case 5, OTA2 holding with the ADC capacitor released
Xota5 ag inn5 out5 vbn vbp vcn vcp vntri vptri vdd 0 ota
Vinject5 inn5 sum5 dc 0 ac 0
Rdc5 out5 inn5 1T
Xcb5 sum5 out5 cap9
Rs5a out5 n5a 1k
Xc5a n5a m5a cap5
Rs5b m5a ag 1k
Rs5c out5 n5c 1k
Xhold5 n5c 0 cap20

* Transconductance and quiescent current, output held at AG
Viq vdd vddq dc 0
Xotag ag inng outg vbn vbp vcn vcp vntri vptri vddq 0 ota
Vgm inng ag dc 0 ac 0
Vheldg outg heldg dc 0
Vheldgs heldg 0 dc 0.9

* Start the operating point with every loop at AG
* The five loops close through 1 TOhm around a gain of 60 dB or more, and
* gmin and source stepping can fail to find their point, after which ngspice's
* transient operating point crawls for many minutes.
.nodeset v(out1)=0.9 v(inn1)=0.9 v(out2)=0.9 v(inn2)=0.9 v(out3)=0.9 v(inn3)=0.9
.nodeset v(out4)=0.9 v(inn4)=0.9 v(out5)=0.9 v(inn5)=0.9

.control
set num_threads=1

echo "ota: operating point"
op
let iq = i(viq)*1e6
echo "iq_ua = $&iq"


echo "ota: loop gain of the five cases"
alter vinject1 acmag = 1
alter vinject2 acmag = 1
alter vinject3 acmag = 1
alter vinject4 acmag = 1
alter vinject5 acmag = 1
alter vgm acmag = 1
ac dec 40 1 3G

let f = real(frequency)
let n = length(f)

* Find each loop's first downward 0 dB crossing, interpolated in log frequency
* Results are kept in vectors with no printed name, because every printed
* 'name = number' line is read as a figure.
foreach k 1 2 3 4 5
  let loop = -v(sum$k)/v(inn$k)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let j = 1
  let found = 0
  while j < n
    if loopdb[j-1] >= 0 and loopdb[j] < 0
      let found = 1
      break
    end
    let j = j + 1
  end
  if found = 0
    echo "ota: case $k never crosses 0 dB"
    let j = n - 1
  end
  let share = loopdb[j-1]/(loopdb[j-1] - loopdb[j])
  let fcross = 10^(log10(f[j-1]) + share*(log10(f[j]) - log10(f[j-1])))
  let margin = 180 + loopph[j-1] + share*(loopph[j] - loopph[j-1])
  * Wrap the margin into -180 to 180 degrees, since cph unwraps the phase through every pole
  if margin > 180
    let margin = margin - 360
  end
  let fcrossmhz = fcross/1e6
  if found = 0
    let margin = 0
  end
  echo "pm_deg = $&margin"
  echo "crossover_mhz = $&fcrossmhz"
end

* Read the open-loop gain at 1 Hz, where the 1 TOhm path no longer matters
let opengain = db(v(out2)/v(inn2))
let gainlow = real(opengain[0])
echo "gain_db = $&gainlow"

* Read the transconductance at 10 kHz
let j = 0
while j < n - 1
  if f[j] >= 1e4
    break
  end
  let j = j + 1
end
let gmvalue = abs(i(vheldg)[j])*1e3
echo "gm_ms = $&gmvalue"

echo "ota: supply rejection in cases 1 and 3"
alter vinject1 acmag = 0
alter vinject2 acmag = 0
alter vinject3 acmag = 0
alter vinject4 acmag = 0
alter vinject5 acmag = 0
alter vgm acmag = 0
alter vsupply acmag = 1
ac dec 10 10k 1meg
let psr1 = db(v(vdd)/v(out1))
let psr3 = db(v(vdd)/v(out3))
let f = real(frequency)
let j = 0
while j < length(f) - 1
  if f[j] >= 1e5
    break
  end
  let j = j + 1
end
let rejectone = real(psr1[j])
let rejectthree = real(psr3[j])
echo "psr_db = $&rejectone"
echo "psr_db = $&rejectthree"
.endc

.end
