// dbuf_pair: one ipv_dbuf_2 between port pairs, for the timing test

module dbuf_pair (a, ab, q, qb);
    input a;
    input ab;
    output q;
    output qb;

    ipv_dbuf_2 buffer (.A(a), .AB(ab), .Q(q), .QB(qb));
endmodule
