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
* capacitors and switches
* ----------------------------------------------------------------------------
* Cint1 (1.5 pF), Cref1 (39 fF) and the offset DAC's units on both sides,
* with the auto-zero, integrating, dummy and reset switches.
Xsc    snsp snsn x1p x1n dacp dacn vcm p1 p1b p2 p2b p2e p2eb rst rstb
+      pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn vdd vss integ1_sc

* ----------------------------------------------------------------------------
* sensor-offset DAC plate drivers
* ----------------------------------------------------------------------------
Xofs   pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn
+      ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 p2 p2b vcm vdd vss ofsdac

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
* The sense nodes are wired inside the drawn network, whose extraction
* carries their load. x1 still runs undrawn to the OTA, the CMFB and integ2.
XWxp   x1p  vss  cparasitic c=30f
XWxn   x1n  vss  cparasitic c=30f
.ends integ1
