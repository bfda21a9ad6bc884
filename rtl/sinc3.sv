// Sinc3 decimator of ratio 128 for the Lisdra bitstream.
module sinc3 (
    input  logic               clk,
    input  logic               rst,    // synchronous, active high
    input  logic               dout,   // bitstream, 1 reads as +1 and 0 as -1
    output logic signed [21:0] word,
    output logic               valid   // one clock high with each new word
);

    // 24 bits hold the gain of 2^21 with room for the sign, and the integrators wrap harmlessly
    localparam int WIDTH = 24;
    localparam logic signed [WIDTH-1:0] WORD_MAX = (1 <<< 21) - 1;
    localparam logic signed [WIDTH-1:0] WORD_MIN = -(1 <<< 21);

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] next1, next2, next3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [6:0] phase;
    logic [1:0] windows;   // full windows since reset, held at 3
    logic       window_end;

    // INTEGRATORS
    assign sample = dout ? WIDTH'(1) : -WIDTH'(1);
    assign next1 = integrator1 + sample;
    assign next2 = integrator2 + next1;
    assign next3 = integrator3 + next2;

    // COMBS
    assign window_end = (phase == 7'd127);
    assign comb1 = next3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase <= '0;
            windows <= '0;
            word <= '0;
            valid <= 1'b0;
        end else begin
            integrator1 <= next1;
            integrator2 <= next2;
            integrator3 <= next3;
            phase <= phase + 7'd1;
            valid <= 1'b0;
            if (window_end) begin
                delay1 <= next3;
                delay2 <= comb1;
                delay3 <= comb2;
                if (windows != 2'd3) windows <= windows + 2'd1;

                // a constant +1 stream reaches +2^21, one past the word's range
                if (comb3 > WORD_MAX) word <= WORD_MAX[21:0];
                else if (comb3 < WORD_MIN) word <= WORD_MIN[21:0];
                else word <= comb3[21:0];

                // the first two words still hold the filter's fill
                valid <= (windows >= 2'd2);
            end
        end
    end

endmodule
