* hesfuse_dec: program select, PGM without RD decoded by A[2:0]

.subckt hesfuse_dec_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hesfuse_dec_inv

.subckt hesfuse_dec_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends hesfuse_dec_nor2

.subckt hesfuse_dec_nand4 A B C D Y VDD VSS
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC n2 C n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hesfuse_dec_nand4

.subckt hesfuse_dec VDD VSS RD PGM A0 A1 A2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7

* PGM without RD
XIpg PGM pgmb VDD VSS hesfuse_dec_inv
XNpg pgmb RD pgmok VDD VSS hesfuse_dec_nor2

* one select high for A[2:0]
XIa0 A0 a0b VDD VSS hesfuse_dec_inv
XIa1 A1 a1b VDD VSS hesfuse_dec_inv
XIa2 A2 a2b VDD VSS hesfuse_dec_inv
XNd0 pgmok a2b a1b a0b sel0b VDD VSS hesfuse_dec_nand4
XNd1 pgmok a2b a1b A0 sel1b VDD VSS hesfuse_dec_nand4
XNd2 pgmok a2b A1 a0b sel2b VDD VSS hesfuse_dec_nand4
XNd3 pgmok a2b A1 A0 sel3b VDD VSS hesfuse_dec_nand4
XNd4 pgmok A2 a1b a0b sel4b VDD VSS hesfuse_dec_nand4
XNd5 pgmok A2 a1b A0 sel5b VDD VSS hesfuse_dec_nand4
XNd6 pgmok A2 A1 a0b sel6b VDD VSS hesfuse_dec_nand4
XNd7 pgmok A2 A1 A0 sel7b VDD VSS hesfuse_dec_nand4
XIsel0 sel0b SEL0 VDD VSS hesfuse_dec_inv
XIsel1 sel1b SEL1 VDD VSS hesfuse_dec_inv
XIsel2 sel2b SEL2 VDD VSS hesfuse_dec_inv
XIsel3 sel3b SEL3 VDD VSS hesfuse_dec_inv
XIsel4 sel4b SEL4 VDD VSS hesfuse_dec_inv
XIsel5 sel5b SEL5 VDD VSS hesfuse_dec_inv
XIsel6 sel6b SEL6 VDD VSS hesfuse_dec_inv
XIsel7 sel7b SEL7 VDD VSS hesfuse_dec_inv
.ends hesfuse_dec
