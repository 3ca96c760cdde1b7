umafvf start-up, enable and disabled state
* ==============================================================================
* startup.sp                    start-up cases and the disabled output
* ==============================================================================

.include cells/umafvf.spice
.param ramp=10u en_ramp=1 en_on=100u en_off=200u en_back=300u
.param load_res=1g vref_level={vref}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* EN follows the input ramp when en_ramp is 1 and stays low when it is 0. It
* then rises at en_on, falls at en_off and rises again at en_back, each with a
* 10 ns edge. Times past the end of a run leave that edge out.
vsupply  supply 0        pwl(0 0 {ramp} {vdd})
rsupply  supply vin      0.1
vrefsrc  refsrc 0        {vref_level}
rref     refsrc vref     10k
vensrc   ensrc  0        pwl(0 0 {ramp} {en_ramp*vdd} {en_on} {en_ramp*vdd}
+                            {en_on+10n} {vdd} {en_off} {vdd} {en_off+10n} 0
+                            {en_back} 0 {en_back+10n} {vdd})
ren      ensrc  en       1k

* ------------------------------------------------------------------------------
* Regulator and load
* ------------------------------------------------------------------------------
* 120 ohm draws 10 mA at 1.2 V; a current source would pull the unpowered
* output below ground.
xreg     vin vout vref en 0 umafvf
rload    vout 0          {load_res}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save vout

* input ramped in 10 us with EN tied high, no load and 10 mA
tran 10n 30u
wrdata startup_ramp0.txt vout
alterparam load_res=120
reset
tran 10n 30u
wrdata startup_ramp10.txt vout

* EN after the input has settled, no load
alterparam load_res=1g
alterparam en_ramp=0
alterparam en_on=20u
reset
tran 10n 40u
wrdata startup_enable.txt vout

* EN low for 1 us while regulating at 10 mA
alterparam load_res=120
alterparam en_ramp=1
alterparam en_on=25u
alterparam en_off=30u
alterparam en_back=31u
reset
tran 10n 50u
wrdata startup_toggle.txt vout

* disabled throughout, no load
alterparam load_res=1g
alterparam en_ramp=0
alterparam en_on=100u
alterparam en_off=200u
alterparam en_back=300u
reset
tran 10n 30u
wrdata startup_disabled.txt vout

* enabled with the reference held at 0 V
alterparam en_ramp=1
alterparam vref_level=0
reset
tran 10n 30u
wrdata startup_vref0.txt vout
.endc

.end
