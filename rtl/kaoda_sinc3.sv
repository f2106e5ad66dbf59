// sinc3 decimator by 128 on y read as +1 and -1

module kaoda_sinc3 (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               sample,
    output logic signed [22:0] value,
    output logic               strobe
);

    // Full scale is 128**3 = 2**21, so 23 bits hold +2**21 and every sum wraps
    // alike, which the combs undo.
    logic signed [22:0] integrator1;
    logic signed [22:0] integrator2;
    logic signed [22:0] integrator3;
    logic signed [22:0] delay1;
    logic signed [22:0] delay2;
    logic signed [22:0] delay3;
    logic signed [22:0] comb1;
    logic signed [22:0] comb2;
    logic signed [22:0] comb3;
    logic [6:0] phase;

    always_comb begin
        comb1 = integrator3 - delay1;
        comb2 = comb1 - delay2;
        comb3 = comb2 - delay3;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            value <= '0;
            strobe <= 1'b0;
            phase <= '0;
        end else begin
            integrator1 <= integrator1 + (sample ? 23'sd1 : -23'sd1);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            phase <= phase + 7'd1;
            strobe <= phase == 7'd127;
            if (phase == 7'd127) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                value <= comb3;
            end
        end

endmodule
