* Path from din ^ to dout ^
.include "models.sp"
.include "path_1.subckt"
.tran 1e-13 1.43e-09

.print tran v(din) v(u1/A) v(u1/Y)
+ v(dout)

v1 din 0 pwl(
+0.000e+00 0.000e+00
+8.333e-11 1.800e+00
+1.433e-09 1.800e+00
+)

xstage1 din u1/A stage1

.subckt stage1 din u1/A
R1 din din:5 5.054e+01
R2 din:5 u1/A 1.000e-04
C1 din 0 1.268e-15
.ends

.end
