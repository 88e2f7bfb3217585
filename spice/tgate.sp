* ============================================================================
* tgate.sp: sg13_hv transmission gate
* ============================================================================
* The PMOS is twice the NMOS width to even out the on-resistance across the
* 0 to VDD range. Minimum length (Gat.a3 0.45 um) keeps charge injection low.
.subckt tgate a b en enb vdd vss wn=1u wp=2u l=0.45u
XMn a en  b vss sg13_hv_nmos w={wn} l={l}
XMp a enb b vdd sg13_hv_pmos w={wp} l={l}
.ends tgate
