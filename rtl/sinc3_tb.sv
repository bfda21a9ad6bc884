// Self-checking testbench of the sinc3 decimator on the Lisdra model's bitstream and on fixed streams.
`timescale 1ns/1ps
module sinc3_tb;

    localparam int RATIO = 128;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int WORD_MAX = (1 << 21) - 1;
    localparam int WORD_MIN = -(1 << 21);
    localparam int FILL = 2;          // windows whose words are not valid
    localparam int HOLD = 16;         // clocks from EN rising to reset release
    localparam int LONGEST = 40;      // windows in the longest case
    localparam int EDGE_LIMIT = 16000;

    typedef enum {MODEL, ONES, ZEROS, RANDOM} source_t;

    real period = 7812.5;
    real pi = 3.14159265358979;

    // DEVICES
    logic clk = 1'b0;
    logic rst = 1'b1;
    logic en = 1'b0;
    real  vin = 0.0;
    logic direct = 1'b0;              // the decimator takes direct_bit instead of the model
    logic direct_bit = 1'b0;
    logic model_dout;
    logic stream;
    logic signed [21:0] word;
    logic valid;

    assign stream = direct ? direct_bit : model_dout;

    lisdra_model model (.clk(clk), .en(en), .vin(vin), .dout(model_dout));
    sinc3 dut (.clk(clk), .rst(rst), .dout(stream), .word(word), .valid(valid));

    // REFERENCE
    int h [TAPS];
    int taken [LONGEST * RATIO];      // inputs since reset release, +1 or -1
    int count = 0;                    // inputs taken since reset release
    bit in_reset = 1'b1;

    function automatic int reference(input int inputs);
        int sum;
        sum = 0;
        for (int k = 0; k < TAPS && k < inputs; k++) sum += h[k] * taken[inputs - 1 - k];
        if (sum > WORD_MAX) return WORD_MAX;
        if (sum < WORD_MIN) return WORD_MIN;
        return sum;
    endfunction

    // sinc3 response as the product of three boxcars of RATIO taps
    initial begin
        int pair [2 * RATIO - 1];
        foreach (pair[i]) pair[i] = 0;
        foreach (h[i]) h[i] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++) pair[a + b] += 1;
        for (int p = 0; p < 2 * RATIO - 1; p++)
            for (int c = 0; c < RATIO; c++) h[p + c] += pair[p];
    end

    // CHECKS
    string case_name = "none";
    int failures = 0;
    int edges = 0;
    int strobes = 0;                  // valid words in the present case
    int first_strobe = 0;             // inputs taken at the first of them
    bit pinned = 1'b0;                // the case expects every valid word to equal pinned_word
    int pinned_word = 0;
    int expected;
    logic signed [21:0] last_word;

    task automatic fail(input string what);
        failures++;
        $display("mismatch in case %s, window %0d: %s", case_name, (count + RATIO - 1) / RATIO, what);
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Inputs are recorded on the edge that the decimator takes them, and the outputs are read a
    // quarter period later, where neither the model nor the stimulus changes anything.
    always @(posedge clk) begin
        edges++;
        if (rst) begin
            in_reset = 1'b1;
            count = 0;
        end else begin
            in_reset = 1'b0;
            if (stream !== 1'b0 && stream !== 1'b1) fail("unknown input bit");
            if (count == $size(taken)) begin
                fail("more inputs than the bench holds");
                report();
            end
            taken[count] = stream ? 1 : -1;
            count++;
        end

        #(period / 4);
        if (valid === 1'b1 && !in_reset) begin
            strobes++;
            if (strobes == 1) first_strobe = count;
        end
        if (in_reset) begin
            if (valid !== 1'b0) fail("valid high during reset");
        end else if (count % RATIO == 0 && count / RATIO > FILL) begin
            expected = reference(count);
            if (valid !== 1'b1) fail("no valid strobe at the end of the window");
            if (word !== expected) fail($sformatf("word %0d, reference %0d", word, expected));
            if (pinned && word !== pinned_word) fail($sformatf("word %0d, saturated word %0d", word, pinned_word));
        end else begin
            if (valid !== 1'b0) begin
                if (count <= FILL * RATIO) fail("valid strobe before the third window ends");
                else fail("valid strobe inside a window");
            end
            if (count % RATIO != 0 && word !== last_word)
                fail($sformatf("word changed from %0d to %0d between strobes", last_word, word));
        end
        last_word = word;

        if (edges == EDGE_LIMIT) begin
            fail("edge limit reached");
            report();
        end
    end

    // STIMULUS
    task automatic tick();
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    endtask

    // A burst as the host runs it: EN rises with reset asserted, and reset is released HOLD
    // clocks later. A fixed stream replaces DOUT from that point too.
    task automatic run_case(input string name, input source_t source, input real level, input real tone,
                            input real hertz, input int windows);
        integer seed;
        seed = 5;
        case_name = name;
        strobes = 0;
        first_strobe = 0;
        pinned = (source == ONES || source == ZEROS);
        pinned_word = (source == ONES) ? WORD_MAX : WORD_MIN;
        direct = (source != MODEL);
        rst = 1'b1;
        en = 1'b0;
        vin = 0.0;
        repeat (4) tick();

        en = 1'b1;
        for (int n = 0; n < HOLD + windows * RATIO; n++) begin
            if (n == HOLD) rst = 1'b0;
            vin = model.vref * (level + tone * $sin(2.0 * pi * hertz * n * period * 1.0e-9));
            case (source)
                ONES: direct_bit = 1'b1;
                ZEROS: direct_bit = 1'b0;
                RANDOM: direct_bit = $random(seed) & 1;
                default: direct_bit = 1'b0;
            endcase
            tick();
        end

        if (first_strobe != (FILL + 1) * RATIO)
            fail($sformatf("first valid word after %0d inputs, expected after %0d", first_strobe, (FILL + 1) * RATIO));
        if (strobes != windows - FILL)
            fail($sformatf("%0d valid words, expected %0d", strobes, windows - FILL));
        $display("case %s: %0d valid words checked", name, strobes);
    endtask

    // CASES
    initial begin
        int total;
        #1;
        total = 0;
        foreach (h[i]) total += h[i];
        if (total != 1 << 21) fail($sformatf("impulse response sums to %0d", total));

        run_case("dc", MODEL, 0.3, 0.0, 0.0, 36);
        run_case("sine", MODEL, 0.0, 0.794328, 250.0, 36);
        run_case("ones", ONES, 0.0, 0.0, 0.0, 8);
        run_case("zeros", ZEROS, 0.0, 0.0, 0.0, 8);
        run_case("first_valid", MODEL, -0.55, 0.0, 0.0, 4);
        run_case("random", RANDOM, 0.0, 0.0, 0.0, 12);
        report();
    end

endmodule
