periphsense Q hold row: 0x5a5a held through a VDDP collapse

.include ../netlist/ps_qholdrow.sp
.include ../build/xschem/ps_qhold.spice

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vref vref 0 {vdd}
rref vref 0 1meg

* VDDP collapses from 6 ns, 1 ns after HOLD has closed
vvddp vddp_in 0 pwl(0 {vdd} 6n {vdd} 7n 0)
rvddp vddp_in vddp 1

* HOLD low (open) until 4 ns, then high for the rest of the run
vhold hold_in 0 pwl(0 0 4n 0 4.1n {vdd})
rhold hold_in hold 1k

* The slice outputs sit on VDDP: each is the inverse of 0x5a5a until 2 ns,
* then 0x5a5a, at a level that follows VDDP down, through 1 kOhm and the
* typed SA_Q wiring.
vpattern pattern 0 pwl(0 0 2n 0 2.1n 1)
bsaq0 saq0_in 0 v=v(vddp)*(1-v(pattern))
rsaq0 saq0_in sa_q0 1k
csaq0 sa_q0 0 10f
bsaq1 saq1_in 0 v=v(vddp)*v(pattern)
rsaq1 saq1_in sa_q1 1k
csaq1 sa_q1 0 10f
bsaq2 saq2_in 0 v=v(vddp)*(1-v(pattern))
rsaq2 saq2_in sa_q2 1k
csaq2 sa_q2 0 10f
bsaq3 saq3_in 0 v=v(vddp)*v(pattern)
rsaq3 saq3_in sa_q3 1k
csaq3 sa_q3 0 10f
bsaq4 saq4_in 0 v=v(vddp)*v(pattern)
rsaq4 saq4_in sa_q4 1k
csaq4 sa_q4 0 10f
bsaq5 saq5_in 0 v=v(vddp)*(1-v(pattern))
rsaq5 saq5_in sa_q5 1k
csaq5 sa_q5 0 10f
bsaq6 saq6_in 0 v=v(vddp)*v(pattern)
rsaq6 saq6_in sa_q6 1k
csaq6 sa_q6 0 10f
bsaq7 saq7_in 0 v=v(vddp)*(1-v(pattern))
rsaq7 saq7_in sa_q7 1k
csaq7 sa_q7 0 10f
bsaq8 saq8_in 0 v=v(vddp)*(1-v(pattern))
rsaq8 saq8_in sa_q8 1k
csaq8 sa_q8 0 10f
bsaq9 saq9_in 0 v=v(vddp)*v(pattern)
rsaq9 saq9_in sa_q9 1k
csaq9 sa_q9 0 10f
bsaq10 saq10_in 0 v=v(vddp)*(1-v(pattern))
rsaq10 saq10_in sa_q10 1k
csaq10 sa_q10 0 10f
bsaq11 saq11_in 0 v=v(vddp)*v(pattern)
rsaq11 saq11_in sa_q11 1k
csaq11 sa_q11 0 10f
bsaq12 saq12_in 0 v=v(vddp)*v(pattern)
rsaq12 saq12_in sa_q12 1k
csaq12 sa_q12 0 10f
bsaq13 saq13_in 0 v=v(vddp)*(1-v(pattern))
rsaq13 saq13_in sa_q13 1k
csaq13 sa_q13 0 10f
bsaq14 saq14_in 0 v=v(vddp)*v(pattern)
rsaq14 saq14_in sa_q14 1k
csaq14 sa_q14 0 10f
bsaq15 saq15_in 0 v=v(vddp)*(1-v(pattern))
rsaq15 saq15_in sa_q15 1k
csaq15 sa_q15 0 10f

xdut sa_q0 sa_q1 sa_q2 sa_q3 sa_q4 sa_q5 sa_q6 sa_q7 sa_q8 sa_q9 sa_q10 sa_q11 sa_q12 sa_q13 sa_q14 sa_q15 hold
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 ps_qholdrow

* each output loaded by its pin
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

.include qholdrow_measure.inc
.end
