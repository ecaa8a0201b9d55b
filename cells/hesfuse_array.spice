* hesfuse_array: one row of eight differential pairs

.subckt hesfuse_array FSOURCE RWL PGND VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7

* bit 0: true cell blown for a 1, complement cell for a 0
Xt0 FSOURCE BL0 PD0 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t0}
Xc0 FSOURCE BLB0 PDB0 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c0}

* bit 1: true cell blown for a 1, complement cell for a 0
Xt1 FSOURCE BL1 PD1 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t1}
Xc1 FSOURCE BLB1 PDB1 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c1}

* bit 2: true cell blown for a 1, complement cell for a 0
Xt2 FSOURCE BL2 PD2 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t2}
Xc2 FSOURCE BLB2 PDB2 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c2}

* bit 3: true cell blown for a 1, complement cell for a 0
Xt3 FSOURCE BL3 PD3 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t3}
Xc3 FSOURCE BLB3 PDB3 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c3}

* bit 4: true cell blown for a 1, complement cell for a 0
Xt4 FSOURCE BL4 PD4 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t4}
Xc4 FSOURCE BLB4 PDB4 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c4}

* bit 5: true cell blown for a 1, complement cell for a 0
Xt5 FSOURCE BL5 PD5 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t5}
Xc5 FSOURCE BLB5 PDB5 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c5}

* bit 6: true cell blown for a 1, complement cell for a 0
Xt6 FSOURCE BL6 PD6 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t6}
Xc6 FSOURCE BLB6 PDB6 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c6}

* bit 7: true cell blown for a 1, complement cell for a 0
Xt7 FSOURCE BL7 PD7 RWL PGND VSS hesfuse_cell rfuse={fuse_r_t7}
Xc7 FSOURCE BLB7 PDB7 RWL PGND VSS hesfuse_cell rfuse={fuse_r_c7}

* estimated wire loads: RWL and FSOURCE run the row, about 230 um
Crwl RWL VSS 25f
Cfsource FSOURCE VSS 60f
.ends hesfuse_array
