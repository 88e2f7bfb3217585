* ============================================================================
* enacel.sp: second-order SC sigma-delta capacitance-to-digital converter
* ============================================================================
.subckt enacel VDD VSS CLK RST_N PD IREF EXP EXN SNSP SNSN BS
+ OFS0 OFS1 OFS2 OFS3 OFS4 OFS5

* ----------------------------------------------------------------------------
* clocks and bias
* ----------------------------------------------------------------------------
* rst and rstb hold reset in power-down too, and the bit register takes rstb
Xclk   CLK RST_N PD p1 p1b p2 p2b p2e p2eb lat rst rstb pdb VDD VSS clockgen
Xbias  IREF vcm ib1 ib2 PD pdb VDD VSS bias

* ----------------------------------------------------------------------------
* excitation
* ----------------------------------------------------------------------------
Xexc   VSS p2 pdb EXP EXN VDD VSS drivers

* ----------------------------------------------------------------------------
* loop
* ----------------------------------------------------------------------------
Xint1  SNSP SNSN x1p x1n dac1p dac1n vcm ib1 p1 p1b p2 p2b p2e p2eb
+      rst rstb OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 VDD VSS integ1
Xint2  x1p x1n x2p x2n dac2p dac2n vcm ib2 p1 p1b p2 p2b p2e p2eb
+      rst rstb VDD VSS integ2
Xcmp   x2p x2n lat v vb VDD VSS comparator
Xreg   v p1 rstb BS bsb VDD VSS bitreg

* Narrow long output devices give the DAC1 plates, about 60 fF with wiring,
* the same 3 ns edge as the excitation, to avoid an edge skew offset.
Xdac1  BS p2 pdb dac1p dac1n VDD VSS drivers wn=0.3u wp=0.9u nlen=1.3u plen=1.2u
+      fingers=1

* The DAC2 plates hold the registered bit until p2 rises, because v already
* changes in the gap before p2 and would toggle them twice.
Xdac2  vb v BS bsb p2 dac2p dac2n VDD VSS platemux

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XWp1   p1   VSS cparasitic c=60f
XWp1b  p1b  VSS cparasitic c=60f
XWp2   p2   VSS cparasitic c=60f
XWp2b  p2b  VSS cparasitic c=60f
XWp2e  p2e  VSS cparasitic c=40f
XWp2eb p2eb VSS cparasitic c=40f
XWvcm  vcm  VSS cparasitic c=50f
XWx2p  x2p  VSS cparasitic c=20f
XWx2n  x2n  VSS cparasitic c=20f
XWd1p  dac1p VSS cparasitic c=20f
XWd1n  dac1n VSS cparasitic c=20f
XWd2p  dac2p VSS cparasitic c=20f
XWd2n  dac2n VSS cparasitic c=20f
.ends enacel
