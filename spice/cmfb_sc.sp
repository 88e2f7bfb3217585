* ============================================================================
* cmfb_sc.sp: switched-capacitor common-mode feedback
* ============================================================================
* cmc rises when the output common mode rises above vcm. vbcm is the value of
* cmc that gives the OTA its nominal output-branch current.
.subckt cmfb_sc outp outn cmc vcm vbcm p1 p1b p2 p2b rst rstb vdd vss
+ wcc=8u wcs=4u

* sensing capacitors, about 100 fF each
XCcp  outp cmc  cap_cmim w={wcc} l={wcc}
XCcn  outn cmc  cap_cmim w={wcc} l={wcc}

* refresh capacitors, charged to vcm - vbcm in p1 and shared in p2
XCsp  ap bp     cap_cmim w={wcs} l={wcs}
XCsn  an bn     cap_cmim w={wcs} l={wcs}
XSap1 ap vcm    p1 p1b vdd vss tgate wn=0.5u wp=1u
XSbp1 bp vbcm   p1 p1b vdd vss tgate wn=0.5u wp=1u
XSan1 an vcm    p1 p1b vdd vss tgate wn=0.5u wp=1u
XSbn1 bn vbcm   p1 p1b vdd vss tgate wn=0.5u wp=1u
XSap2 ap outp   p2 p2b vdd vss tgate wn=0.5u wp=1u
XSbp2 bp cmc    p2 p2b vdd vss tgate wn=0.5u wp=1u
XSan2 an outn   p2 p2b vdd vss tgate wn=0.5u wp=1u
XSbn2 bn cmc    p2 p2b vdd vss tgate wn=0.5u wp=1u

* power-up state
* Reset charges the sensing capacitors to vcm - vbcm, so the loop starts at
* its operating point whatever the supply ramp left on them.
XSr1  cmc  vbcm rst rstb vdd vss tgate wn=0.5u wp=1u
XSr2  outp vcm  rst rstb vdd vss tgate wn=1u wp=2u
XSr3  outn vcm  rst rstb vdd vss tgate wn=1u wp=2u
.ends cmfb_sc
