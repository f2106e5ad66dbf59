// floor(2**27 / divisor) in 16 steps, 2 integer and 14 fractional bits

module kaoda_reciprocal (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [13:0] divisor,
    output logic [15:0] quotient,
    output logic        done
);

    // 2**27 is 2048 * 2**16, so the remainder starts at 2048 and each step
    // brings down a zero. That needs a divisor above 2048, and the logic
    // divides only by accepted gain words of 4096 or more.
    localparam logic [13:0] DIVIDEND_TOP = 14'd2048;

    logic [13:0] divisor_held;
    logic [13:0] remainder;
    logic [14:0] shifted;
    logic [3:0] step;
    logic running;

    assign shifted = {remainder, 1'b0};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            divisor_held <= '0;
            remainder <= '0;
            quotient <= '0;
            step <= '0;
            running <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                divisor_held <= divisor;
                remainder <= DIVIDEND_TOP;
                quotient <= '0;
                step <= 4'd15;
                running <= 1'b1;
            end else if (running) begin
                if (shifted >= {1'b0, divisor_held}) begin
                    remainder <= 14'(shifted - {1'b0, divisor_held});
                    quotient <= {quotient[14:0], 1'b1};
                end else begin
                    remainder <= shifted[13:0];
                    quotient <= {quotient[14:0], 1'b0};
                end
                step <= step - 4'd1;
                if (step == 4'd0) begin
                    running <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
