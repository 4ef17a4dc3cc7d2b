// dogtap tree and stage select decode

module dogtap_decode (
    input  logic [9:0] d,
    output logic [6:0] a_odd,
    output logic [7:0] a_even,
    output logic [3:0] s
);

    logic [1:0] fine;
    logic       swap;

    assign fine = d[1:0];
    assign swap = d[2];

    // odd tree: tap 2*D[9:3]+1
    assign a_odd = d[9:3];

    // even tree: tap 2*(D[9:3]+D[2]), tap 256 when the sum reaches 128
    assign a_even = {1'b0, d[9:3]} + {7'b0, swap};

    // stage selects: thermometer of D[1:0], inverted in odd intervals
    assign s[0] = swap;
    assign s[1] = (fine >= 2'd1) ^ swap;
    assign s[2] = (fine >= 2'd2) ^ swap;
    assign s[3] = (fine >= 2'd3) ^ swap;

endmodule
