* divotpa as its behavioural model
.subckt divotpa RFIN RFOUT PD IBIAS VDD VSS lbias=2n
NPA RFIN RFOUT PD IBIAS VDD VSS divotpa_model
.ends divotpa

.model divotpa_model divotpa
+ gain_db=13.1138 phase_deg=156.89
+ psat_dbm=13.597935 smooth=1.7606371
+ idd_on=0.012400477 idd_off=6.9110965e-09 r_ibias=14448.756
