// Reset test of the sinc3 decimator from unknown registers and an unknown input.
`timescale 1ns/1ps
module sinc3_reset_tb;

    localparam int RATIO = 128;

    real period = 7812.5;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic dout = 1'bx;
    logic signed [21:0] word;
    logic valid;
    int unknown_outputs = 0;
    int edges = 0;                    // edges since the first reset edge
    integer seed = 9;

    sinc3 dut (.clk(clk), .rst(rst), .dout(dout), .word(word), .valid(valid));

    // CHECK
    // Outputs are read a quarter period after each rising edge, clear of the stimulus at the falling one.
    always @(posedge clk) begin
        #(period / 4);
        edges++;
        if ($isunknown(word) || $isunknown(valid)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown output at edge %0d: word %b, valid %b", edges, word, valid);
        end
    end

    // STIMULUS
    task automatic tick();
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    endtask

    task automatic run_stream(input int clocks);
        repeat (clocks) begin
            dout = $random(seed) & 1;
            tick();
        end
    endtask

    initial begin
        if ($isunknown({word, valid})) $display("outputs unknown before the first reset edge");
        else $display("outputs already known before the first reset edge");

        // reset from unknown registers, with DOUT unknown, floating and then toggling
        repeat (2) tick();
        dout = 1'bz;
        tick();
        dout = 1'b1;
        tick();
        dout = 1'bx;
        tick();
        dout = 1'b0;
        tick();

        // release into a running stream
        run_stream(2);
        rst = 1'b0;
        run_stream(5 * RATIO + 37);

        // reset in the middle of a window, with DOUT unknown again
        rst = 1'b1;
        dout = 1'bx;
        repeat (3) tick();
        run_stream(1);
        rst = 1'b0;
        run_stream(4 * RATIO);

        $display("checked %0d clock edges", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
