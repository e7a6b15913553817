// Read by the flow in place of the kit's latch map, which jw_ctrl has no use for. STOP's flop loads
// the forced stop asynchronously, and dfflibmap has no rule for an asynchronous load of a variable:
// we turn it into the set and clear of the kit's set-and-reset flop before mapping. The gates are
// written as fine cells because this map runs after the coarse ones are gone.
module \$_ALDFF_PP_ (input C, input L, input AD, input D, output Q);
    wire set, clear;
    \$_AND_    set_gate   (.A(L), .B(AD), .Y(set));
    \$_ANDNOT_ clear_gate (.A(L), .B(AD), .Y(clear));
    \$_DFFSR_PPP_ _TECHMAP_REPLACE_ (.C(C), .S(set), .R(clear), .D(D), .Q(Q));
endmodule
