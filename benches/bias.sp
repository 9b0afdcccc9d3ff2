* Bias generator testbench

* Supply and bias current
.include benches/lib/ibias.sp
Vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply vsupply vdd 0.5
xsource ibias vdd 0 ibias_source
Vground agsource 0 dc 0.9
Rground agsource ag 100

* Bias generator
Vidd vdd vddbias dc 0
Xbias ibias ag vbn vbp vcn vcp vntri vptri vsw vddbias 0 bias

* Load with two OTAs as followers at AG
* Give each follower 2.2 pF, about its load in the filter. Unloaded followers
* ring, and their gate charge moves VCN by 25 mV, which the settling search
* then reads as a line that never settles.
Xload1 ag out1 out1 vbn vbp vcn vcp vntri vptri vdd 0 ota
Xload2 ag out2 out2 vbn vbp vcn vcp vntri vptri vdd 0 ota
Xcload1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
Xcload2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2

.control
set num_threads=1

echo "bias: operating point"
op
let vbnop = v(vbn)
let vbpop = v(vbp)
let vcnop = v(vcn)
let vcpop = v(vcp)
let vntriop = v(vntri)
let vptriop = v(vptri)
echo "vbn = $&vbnop"
echo "vbp = $&vbpop"
echo "vcn = $&vcnop"
echo "vcp = $&vcpop"
echo "vntri = $&vntriop"
echo "vptri = $&vptriop"
let idd = i(vidd)*1e6
echo "idd_ua = $&idd"

* Read the pin's headroom to VDD for the receiver's PMOS source
let headroom = v(vdd) - v(ibias)
echo "ibias_headroom_v = $&headroom"

echo "bias: start-up from a 10 us supply ramp"
tran 50n 60u uic
* Resample to 50 ns so the settling search stays short
linearize v(vbn) v(vbp) v(vcn) v(vcp) v(vntri) v(vptri) v(out1) v(out2)
let tsettle = 0
let t = time
let n = length(t)
foreach line vbn vbp vcn vcp vntri vptri
  let w = v($line)
  let last = w[n-1]
  let k = n - 1
  * Step back from the end to the last point outside 1 percent
  while k > 0
    if abs(w[k] - last) > 0.01*abs(last)
      break
    end
    let k = k - 1
  end
  let ts = t[k]
  if ts > tsettle
    let tsettle = ts
  end
  echo "bias: $line settles at $&ts s"
end
* Count from the start of the ramp, because every line tracks the rising rail to within
* 1 percent and would otherwise settle before the ramp ends.
let startup = tsettle*1e6

* Check the followers are quiet over the last 10 us
let first = n - 201
let tail = v(out1)[first,n-1]
let ripplemv = (vecmax(tail) - vecmin(tail))*1e3
echo "bias: follower output moves $&ripplemv mV over the last 10 us"
echo "startup_us = $&startup"
.endc

.end
