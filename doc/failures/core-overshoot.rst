Overshoot on load release
=========================

The load release from 10 mA overshoots by 420 to 770 mV over the three
corners in ``signoff run signoff/umafvf.toml`` and reaches the input at
ff, 125 C. After the release the pass
device keeps sourcing 10 mA into 100 pF, which lifts vout by 0.1 V each
nanosecond, and vgp has to rise within a few nanoseconds. The buffer's
Miller capacitor couples vgp to M10's gate, so M10 stays on while vgp
rises.

Two detectors were tried and removed. The first pulled M10's gate down on
a rise of vout, but the Miller capacitor dragged vgp down with it. The
second turned on a PMOS pull-up of vgp from vfb, but at 10 mA its rest
current already exceeded its 4 uA pull-up, so the pull-up was fully on
before the release. The overshoot row stays open.
