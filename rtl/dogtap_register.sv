// dogtap data register

module dogtap_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] din,
    output logic [9:0] d
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            d <= '0;
        else if (load)
            d <= din;
    end

endmodule
