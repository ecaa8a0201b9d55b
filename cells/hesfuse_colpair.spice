* hesfuse_colpair: loads, references and sense amplifiers of two columns

.subckt hesfuse_colpair VDD VSS VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN
+ BLA BLBA BLB BLBB DOUTA DOUTB

* column A
XloadA VDD VSS VBP LDENB PRE BYPT BYPC SLA SLBA BLA BLBA hesfuse_load
XsaA VDD VSS SATRACK SARESET SADRAIN SLA SLBA DOUTA hesfuse_sa

* column B
XloadB VDD VSS VBP LDENB PRE BYPT BYPC SLB SLBB BLB BLBB hesfuse_load
XsaB VDD VSS SATRACK SARESET SADRAIN SLB SLBB DOUTB hesfuse_sa
.ends hesfuse_colpair
