// Testbench that runs the Lisdra model on a tone or a DC input and writes its bitstream.
`timescale 1ns/1ps
module lisdra_tb;

    // RUN
    // +tone_bin=K +amplitude=A gives a tone of A times full scale at bin K of +samples, +dc=F a DC input of F
    real    period = 7812.5;
    integer samples = 65536;
    integer settle = 256;
    integer tone_bin = 0;
    real    amplitude = 0.0;
    real    dc = 0.0;
    string  path = "bits.txt";
    real    pi = 3.14159265358979;

    logic clk = 1'b0;
    logic en = 1'b0;
    real  vin = 0.0;
    logic dout;
    integer file, cycle, ones;

    lisdra_model dut (.clk(clk), .en(en), .vin(vin), .dout(dout));

    initial begin
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("out=%s", path));
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot write %s", path);
            $finish(1);
        end

        // the loop starts from discharged integrators as EN rises
        en = 1'b1;
        ones = 0;
        for (cycle = -settle; cycle < samples; cycle = cycle + 1) begin
            vin = dc * dut.vref + amplitude * dut.vref * $sin(2.0 * pi * tone_bin * cycle / samples);
            #(period / 2) clk = 1'b1;
            #(period / 2) clk = 1'b0;
            // DOUT of this edge, as the host reads it at the next one
            if (cycle >= 0) begin
                $fwrite(file, "%0d", dout);
                if ((cycle + 1) % 64 == 0) $fwrite(file, "\n");
                ones = ones + dout;
            end
        end
        $fclose(file);
        $display("ones = %0d", ones);
        $finish;
    end

endmodule
