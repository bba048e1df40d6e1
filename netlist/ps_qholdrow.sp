.subckt ps_qholdrow SA_Q0 SA_Q1 SA_Q2 SA_Q3 SA_Q4 SA_Q5 SA_Q6 SA_Q7 SA_Q8 SA_Q9 SA_Q10 SA_Q11 SA_Q12 SA_Q13 SA_Q14 SA_Q15 HOLD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
xhold0 SA_Q0 HOLD Q0 VDD VSS ps_qhold
xhold1 SA_Q1 HOLD Q1 VDD VSS ps_qhold
xhold2 SA_Q2 HOLD Q2 VDD VSS ps_qhold
xhold3 SA_Q3 HOLD Q3 VDD VSS ps_qhold
xhold4 SA_Q4 HOLD Q4 VDD VSS ps_qhold
xhold5 SA_Q5 HOLD Q5 VDD VSS ps_qhold
xhold6 SA_Q6 HOLD Q6 VDD VSS ps_qhold
xhold7 SA_Q7 HOLD Q7 VDD VSS ps_qhold
xhold8 SA_Q8 HOLD Q8 VDD VSS ps_qhold
xhold9 SA_Q9 HOLD Q9 VDD VSS ps_qhold
xhold10 SA_Q10 HOLD Q10 VDD VSS ps_qhold
xhold11 SA_Q11 HOLD Q11 VDD VSS ps_qhold
xhold12 SA_Q12 HOLD Q12 VDD VSS ps_qhold
xhold13 SA_Q13 HOLD Q13 VDD VSS ps_qhold
xhold14 SA_Q14 HOLD Q14 VDD VSS ps_qhold
xhold15 SA_Q15 HOLD Q15 VDD VSS ps_qhold
.ends
