AC-coupled replica load on z
============================

z was loaded by a lag branch whose resistance follows the pass device: 2.7 pF
of MIM from z in series with 1.5 kohm and a 1:24 copy of the pass device,
gate on vgp and source on vin, held in triode because the capacitor blocks
its DC current. At 0.1 mA the copy's channel sets about 11 kohm and the FVF
gain near 4; at 10 mA the fixed 1.5 kohm sets it near 0.45, and the gain at
1 to 3 MHz stays near 3 because the capacitor is then the larger impedance.
z kept the fold and its current source, so it had no DC path of its own.
MC kept its four 5/0.5 LVT units, which run at a gm/Id of 8 to 12, not in
weak inversion. The figures below are from ``signoff sim
signoff/umafvf.toml BENCH --corner tt`` on each variant's netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Variant
     - Figures at tt
   * - Lag branch, first cut's buffer without its Miller network and
       detector, K = 10
     - buffer margin -38.6 deg at 0.1 mA; droop 1983 mV, the pass gate
       lagging 0.14 V behind the load at the middle of the edge
   * - Same, 3.6 pF on the shunt node, M8 at 28 uA
     - buffer -0.8 deg and FVF -0.9 deg at 10 mA: the slow buffer loop puts
       a lag between 1 and 20 MHz into the FVF loop at heavy load
       (gain_1mhz 4.8, gain_20mhz 0.21)
   * - Shunt node on a diode with M10 at twice its size, a slow copy of M9
       into the diode
     - the operating point latched with vout at 1.8 V: M9, its copy and M10
       hold vgp low when the copy is a full one
   * - Same with a fast three-quarter copy, IB_LDO 40 uA
     - FVF 33.1 deg, buffer 44.5 deg; gain_10ns 3.2 at 0.1 mA; droop 666 mV,
       overshoot 119 mV; z falls at 4 V/us, MC's 24 uA into about 6 pF
   * - IB_LDO 70 uA, z source 30 uA
     - droop 230 mV, overshoot 137 mV; after the release a 6 MHz limit
       cycle at 0.1 mA with vgp between 1.1 and 1.78 V, and one run latched
       with M8 in triode and z at 0.1 V
   * - M10b back on the fold node, then 200 kohm across the lag capacitor
     - the limit cycle remained (droop 275 mV and 1975 mV)

Cause: a capacitor in the lag branch makes z an integrating node below the lag
zero, so the FVF loop is conditionally stable between the output pole and the
zero, and z slews on MC's rest current into several picofarads. After a large
release the slewing loop settles into a limit cycle. The candidate was dropped;
the kicks of candidate (c) and the integrating node of candidate (b) meet the
same slewing limit, which is why the core needs a class-AB drive of the pass
gate that does not wait on z.
