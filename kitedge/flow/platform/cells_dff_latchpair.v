// Bring-up only (KITEDGE_FLOPS=latchpair): every $_DFF_P_ as a master-slave pair of
// LATCHP (master transparent while CLK = 0 through an INV_X1, slave while CLK = 1),
// for use while kitedge_DFF / kitedge_LATCHN have no router access point on D.
// Used as ORFS DFF_MAP_FILE (dfflegalize to $_DFF_P_, then this techmap).
module $_DFF_P_(input C, input D, output Q);
    wire cn, m;
    kitedge_INV_X1 ckinv (.A(C), .Y(cn));
    kitedge_LATCHP master (.D(D), .G(cn), .Q(m));
    kitedge_LATCHP slave (.D(m), .G(C), .Q(Q));
endmodule
