* ============================================================================
* integ2.sp: bottom-plate switched-capacitor second integrator
* ============================================================================
* The Cs2 of inp is dumped onto the summing node at the OTA inn gate, whose
* Ci2 returns to outp, so x2 steps up with x1.
.subckt integ2 inp inn outp outn dacp dacn vcm ib p1 p1b p2 p2b p2e p2eb
+ rst rstb vdd vss

* sampling capacitors, 200 fF
XCsa   lefta  righta cap_cmim w=11.49u l=11.49u
XCsb   leftb  rightb cap_cmim w=11.49u l=11.49u

* DAC capacitors, 10.4 fF
XCra   dacp   righta cap_cmim w=2.58u  l=2.58u
XCrb   dacn   rightb cap_cmim w=2.58u  l=2.58u

* integrating capacitors, 400 fF
XCia   sumn   outp   cap_cmim w=16.28u l=16.28u
XCib   sump   outn   cap_cmim w=16.28u l=16.28u

* input side
XSia   lefta  inp    p2  p2b  vdd vss tgate wn=2u wp=4u   $ about 1.8 kohm, 0.4 ns with Cs2
XSib   leftb  inn    p2  p2b  vdd vss tgate wn=2u wp=4u
XSla   lefta  vcm    p1  p1b  vdd vss tgate wn=2u wp=4u
XSlb   leftb  vcm    p1  p1b  vdd vss tgate wn=2u wp=4u

* bottom plates
* The vcm switch opens on p2e, ahead of the input switch, so the sampled
* charge is set at a fixed potential.
XSra   righta vcm    p2e p2eb vdd vss tgate wn=2u wp=4u   $ same as the input side
XSrb   rightb vcm    p2e p2eb vdd vss tgate wn=2u wp=4u
XSsa   righta sumn   p1  p1b  vdd vss tgate wn=2u wp=4u   $ zero far above the loop crossover
XSsb   rightb sump   p1  p1b  vdd vss tgate wn=2u wp=4u

* reset
XSqa   sumn   outp   rst rstb vdd vss tgate wn=1u wp=2u   $ reset only, size not critical
XSqb   sump   outn   rst rstb vdd vss tgate wn=1u wp=2u

* amplifier and common-mode feedback
XA     sump sumn outp outn cmc vbcm ib vdd vss ota_fc
XF     outp outn cmc vcm vbcm p1 p1b p2 p2b rst rstb vdd vss cmfb_sc
.ends integ2
