umafvf supply rejection at 10 mA
* ==============================================================================
* psrr.sp                       supply rejection at DC and 1 MHz
* ==============================================================================

.include cells/umafvf.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  supply 0        dc {vdd} ac 1
rsupply  supply vin      0.1
vrefsrc  refsrc 0        {vref}
rref     refsrc vref     10k
vensrc   ensrc  0        {vdd}
ren      ensrc  en       1k

* ------------------------------------------------------------------------------
* Regulator and load
* ------------------------------------------------------------------------------
xreg     vin vout vref en 0 umafvf
iload    vout 0          10m

.control
set num_threads=1
save vout refsrc
op
let vdc = v(vout)
let vref_v = v(refsrc)
let regulation_error = abs(vdc - vref_v)
set regulation_error = "$&regulation_error"
echo "vout_v = $&vdc"
ac dec 20 10 10meg
let rejection = -db(v(vout))
meas ac rejection_dc find rejection at=10
meas ac rejection_1mhz find rejection at=1meg
* A rejection figure means nothing unless the regulator regulates at the
* operating point, so an output out of regulation gives no figure.
if $regulation_error < 0.1
  echo "psrr_dc_db = $&rejection_dc"
  echo "psrr_1mhz_db = $&rejection_1mhz"
else
  echo "psrr: output out of regulation at the operating point, no figure"
end
.endc

.end
