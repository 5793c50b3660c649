* A divide-by-two: one flip-flop fed back through an inverter, with a bus output.

*.BUSDELIMITER [

.SUBCKT divider clk rst_n q[0] VDD
+ VSS
X_1_ next q\[0\]$_reg VDD VSS sg13g2_inv_1
Xq\[0\]$_reg q\[0\]$_reg clk next rst_n VDD VSS
+ sg13g2_dfrbpq_1
Xoutput1 q[0] q\[0\]$_reg VDD VSS sg13g2_inv_1
.ENDS divider
