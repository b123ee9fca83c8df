* ANALOG CHANNEL HELD ARMED
* The sequencer's switch set of ARMED, as static logic levels, for the small-signal benches.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 10u
vvtest vtest 0 2.0
vpd pd 0 0
vcsa_rst csa_rst 0 0
vbl bl 0 0
vs1 s1 0 {vddd}
vs2 s2 0 {vddd}
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vinj inj 0 0
.param cdet=10p
cdet in vdd {cdet}
xa vdd 0 vddd in ibias vtest out pd csa_rst bl s1 s2 s3 s4 s5 s6 inj peak kispdh_analog

* The CSA input is held only by its GOhm feedback device, and gmin stepping alone can lose the operating
* point there, so the nodes behind GOhm paths start near their quiescent levels.
.nodeset v(in)={vdd-0.6} v(xa.csa_out)={vdd-0.6} v(xa.xcsa.va)={vdd-0.6} v(xa.xcsa.vrf)={vdd-1.65}
+ v(xa.xcsa.vbnf)=1.15 v(xa.xcsa.flt1)=1.15 v(xa.xcsa.flt2)=1.15 v(xa.xcsa.flt3)=1.15 v(xa.xcsa.flt4)=1.15
+ v(xa.xcsa.rf1)={vdd-0.6} v(xa.xcsa.rf2)={vdd-0.6} v(xa.xcsa.rf3)={vdd-0.6} v(xa.xcsa.rf4)={vdd-0.6}
+ v(xa.xcsa.rf5)={vdd-0.6} v(xa.xcsa.rf6)={vdd-0.6} v(xa.xcsa.rf7)={vdd-0.6} v(xa.xcsa.rf8)={vdd-0.6}
+ v(xa.xcsa.rf9)={vdd-0.6} v(xa.xcsa.rf10)={vdd-0.6} v(xa.xcsa.rf11)={vdd-0.6}
* A 1 TOhm shunt on every node lets gmin stepping find the armed operating point; it leaks 3 pA at most.
.options noopiter rshunt=1e12
