* ============================================================================
* integ1.sp: correlated double sampling C/V integrator
* ============================================================================
* snsp and snsn are the OTA1 inputs. Charge into snsp lowers x1n, so the
* differential x1 = x1p - x1n rises with the sensor's dC.
.subckt integ1 snsp snsn x1p x1n dacp dacn vcm ib p1 p1b p2 p2b p2e p2eb
+ rst rstb ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 vdd vss

* ----------------------------------------------------------------------------
* OTA and common-mode loop
* ----------------------------------------------------------------------------
Xota   snsp snsn snsp snsn x1p x1n cmc vbcm ib vdd vss ota_rfc
Xcmfb  x1p x1n cmc vcm vbcm p1 p1b p2 p2b rst rstb vdd vss cmfb_sc

* ----------------------------------------------------------------------------
* DAC1 reference capacitors, Cref1 = 39 fF with perimeter
* ----------------------------------------------------------------------------
XCrp   dacp snsp  cap_cmim w=5.05u l=5.05u
XCrn   dacn snsn  cap_cmim w=5.05u l=5.05u

* ----------------------------------------------------------------------------
* sensor-offset DAC, 32 units a side on the sense nodes
* ----------------------------------------------------------------------------
Xofs   snsp snsn ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 p2 p2b vcm vdd vss ofsdac

* ----------------------------------------------------------------------------
* auto-zero switches, p1
* ----------------------------------------------------------------------------
* The switch resistance against the series of the 2 pF load and the sense
* node is a pole of the unity-gain p1 loop. 16u/32u puts it near 380 MHz at
* slow, ten times the p1 crossover.
XSazp  x1n snsp   p1 p1b vdd vss tgate wn=16u wp=32u
XSazn  x1p snsn   p1 p1b vdd vss tgate wn=16u wp=32u

* ----------------------------------------------------------------------------
* integrating capacitors, 1.5 pF, switched on both plates
* ----------------------------------------------------------------------------
* The input-side switch opens first on p2e, at the constant virtual-ground
* potential, so the charge of the later output-side switch finds no path
* onto Cint1. Half-size dummies sit on the capacitor side of both switches.
XCip   cap_p cbp_p cap_cmim w=31.5u l=31.5u
XCin   cap_n cbp_n cap_cmim w=31.5u l=31.5u
XSip   snsp cap_p  p2e p2eb vdd vss tgate wn=4u wp=8u
XSin   snsn cap_n  p2e p2eb vdd vss tgate wn=4u wp=8u
XDip   cap_p cap_p p2eb p2e vdd vss tgate wn=2u wp=4u
XDin   cap_n cap_n p2eb p2e vdd vss tgate wn=2u wp=4u
XSop   cbp_p x1n   p2 p2b vdd vss tgate wn=4u wp=8u
XSon   cbp_n x1p   p2 p2b vdd vss tgate wn=4u wp=8u
XDop   cbp_p cbp_p p2b p2 vdd vss tgate wn=2u wp=4u
XDon   cbp_n cbp_n p2b p2 vdd vss tgate wn=2u wp=4u

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------
* Reset clears Cint1 and holds the OTA inputs at vcm, so the input pair is
* biased whatever the supply ramp left on the sense nodes.
XRcp   cap_p cbp_p rst rstb vdd vss tgate wn=2u wp=4u
XRcn   cap_n cbp_n rst rstb vdd vss tgate wn=2u wp=4u
XRsp   snsp vcm    rst rstb vdd vss tgate wn=2u wp=4u
XRsn   snsn vcm    rst rstb vdd vss tgate wn=2u wp=4u

* ----------------------------------------------------------------------------
* output loads, 2 pF
* ----------------------------------------------------------------------------
* The Cint1 switch resistance turns the p2 load resistive above about
* 100 MHz, and the OTA noise then runs out to 1 GHz. A fixed capacitor on
* each output bounds that bandwidth and steadies the common-mode loop in the
* non-overlap gaps, when every switch on x1 is open.
XClp   x1p vss  cap_cmim w=36.5u l=36.5u
XCln   x1n vss  cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XWsp   snsp vss  cparasitic c=20f
XWsn   snsn vss  cparasitic c=20f
XWxp   x1p  vss  cparasitic c=30f
XWxn   x1n  vss  cparasitic c=30f
.ends integ1
