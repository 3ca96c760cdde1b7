umafvf quiescent current at no load
* ==============================================================================
* quiescent.sp                  supply current at no load, from a transient
* ==============================================================================

.include cells/umafvf.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  supply 0        pwl(0 0 10u {vdd})
rsupply  supply vin      0.1
vrefsrc  refsrc 0        {vref}
rref     refsrc vref     10k
vensrc   ensrc  0        pwl(0 0 10u {vdd})
ren      ensrc  en       1k

* ------------------------------------------------------------------------------
* Regulator, no load
* ------------------------------------------------------------------------------
xreg     vin vout vref en 0 umafvf

.control
set num_threads=1
option method=gear
save vout refsrc vsupply#branch
tran 10n 50u
* The supply current is averaged once the output has settled, and the output
* is checked to be regulating, so that a regulator that never started cannot
* report a small current.
meas tran iq avg i(vsupply) from=40u to=50u
meas tran vout_avg avg v(vout) from=40u to=50u
meas tran vref_avg avg v(refsrc) from=40u to=50u
let iq_ua = -1e6*iq
echo "vout_v = $&vout_avg"
if abs(vout_avg - vref_avg) < 0.1
  echo "iq_ua = $&iq_ua"
else
  echo "quiescent: output out of regulation, no figure"
end
.endc

.end
