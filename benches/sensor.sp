* ============================================================================
* sensor.sp: bench model of the MEMS bridge
* ============================================================================
* Four sense capacitors of 0.67 pF rest value in a bridge, and 1 pF of pad and
* wiring on every node. dc is the full differential change dC in farads.
.subckt sensor exp exn snsp snsn dc=0
C1   exp snsp {0.67p + dc/4}
C2   exn snsp {0.67p - dc/4}
C3   exp snsn {0.67p - dc/4}
C4   exn snsn {0.67p + dc/4}
Cps  snsp 0  1p
Cns  snsn 0  1p
Cpe  exp  0  1p
Cne  exn  0  1p
.ends sensor
