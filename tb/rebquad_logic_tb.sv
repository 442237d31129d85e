// Self-checking testbench of the rebquad logic and of the sign and octant of its model's outputs.

`timescale 1ns / 1ps

module rebquad_logic_tb #(
    parameter TABLES = "."
);

    localparam real    TCLK = 62.5;                 // ns, 16 MHz
    localparam real    PI = 3.14159265358979;
    localparam longint TURN = 64'd1 << 24;          // phase counts a turn
    localparam real    HALF_STEP = PI / 1024.0;     // rad, half a fold step of 45/128 degrees
    localparam int     BURST = 1100;                // clocks a fixed word, a turn at 2^14
    localparam int     RANDOM_WORDS = 64;
    localparam int     SHOWN = 10;                  // failures printed in full

    // Sign and order checks are skipped within a quarter fold step (0.088 degrees) of a
    // zero or a 45-degree point. The fitted shapers cross 0.144 step ahead of 45 degrees,
    // and every bin centre clears those points by half a step, so no sample falls inside.
    localparam real    MARGIN = 0.5 * HALF_STEP;

    localparam logic [23:0] WORDS [6] = '{24'd0, 24'd1, 24'd16384, 24'd262144, 24'd8388608, 24'd16777215};

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [23:0] tw = '0;
    logic [6:0]  d;
    logic        sel, neg_sin, neg_cos;
    real         sine, cosine;

    rebquad_model #(.TABLES(TABLES)) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .tw      (tw),
        .d       (d),
        .sel     (sel),
        .neg_sin (neg_sin),
        .neg_cos (neg_cos),
        .sine    (sine),
        .cosine  (cosine)
    );

    // CLOCK
    initial begin
        #(TCLK / 2);
        forever begin
            clk = 1'b1;
            #(TCLK / 2);
            clk = 1'b0;
            #(TCLK / 2);
        end
    end

    // REFERENCE ACCUMULATOR
    // The registered outputs show the phase held before the last rising edge.
    longint unsigned accumulated;                   // phase after the last rising edge
    longint unsigned shown;                         // phase behind the registered outputs
    int              burst_clocks;                  // enabled rising edges since the burst began

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulated  <= 0;
            shown        <= 0;
            burst_clocks <= 0;
        end else begin
            shown <= accumulated;
            if (en) begin
                accumulated  <= (accumulated + longint'(tw)) % TURN;
                burst_clocks <= burst_clocks + 1;
            end else begin
                accumulated  <= 0;
                burst_clocks <= 0;
            end
        end
    end

    // REFERENCE FOLD
    // The 10-bit phase step, with half a step added, is the bin centre the outputs
    // stand for. It is counted here in half steps, 2048 a turn.
    function automatic int centre_of(input longint unsigned phase);
        return 2 * int'(phase >> 14) + 1;
    endfunction

    function automatic logic [9:0] expected_code(input longint unsigned phase);
        int centre, offset;
        logic [6:0] code;
        logic       swap, sine_negative, cosine_negative;
        centre = centre_of(phase);
        offset = centre % 512;                      // past the last multiple of 90 degrees
        if (offset > 256) offset = 512 - offset;    // from the nearest one
        code            = 7'((offset - 1) / 2);
        swap            = (centre % 1024) > 256 && (centre % 1024) < 768;
        sine_negative   = centre > 1024;
        cosine_negative = centre > 512 && centre < 1536;
        return {code, swap, sine_negative, cosine_negative};
    endfunction

    function automatic real clearance(input real angle, input real spacing);
        real rest;
        rest = angle - spacing * $floor(angle / spacing + 0.5);
        return rest < 0.0 ? -rest : rest;
    endfunction

    // CHECKS
    int cycle, checks, skipped, failures;

    logic [9:0] got, want;
    real        angle;

    task automatic verify(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= SHOWN) begin
                $display("rebquad_logic_tb: cycle %0d: %s: d %0d sel %b neg_sin %b neg_cos %b sine %.5f cosine %.5f, expected d %0d sel %b neg_sin %b neg_cos %b at %.3f degrees",
                         cycle, what, got[9:3], got[2], got[1], got[0], sine, cosine,
                         want[9:3], want[2], want[1], want[0], angle * 180.0 / PI);
            end
        end
    endtask

    // The logic, the reference and en are read at the falling edge, as the model reads
    // them, and the model's outputs 1 ns later. A reset within that nanosecond would
    // otherwise pair a sample with codes it was not made from.
    always begin
        logic enabled, first;
        real  sin_angle, cos_angle;

        @(negedge clk);
        got     = {d, sel, neg_sin, neg_cos};
        want    = expected_code(shown);
        angle   = real'(centre_of(shown)) * HALF_STEP;
        enabled = en;
        first   = burst_clocks == 1;
        #1;
        cycle++;
        sin_angle = $sin(angle);
        cos_angle = $cos(angle);

        verify(got === want, "decoder");
        if (first) verify(got === '0, "burst not at phase zero");

        if (!enabled) begin
            verify(sine == 0.0 && cosine == 0.0, "output while disabled");
        end else begin
            if (clearance(angle, PI) > MARGIN)
                verify(sin_angle > 0.0 ? sine > 0.0 : sine < 0.0, "sine sign");
            else
                skipped++;
            if (clearance(angle - PI / 2.0, PI) > MARGIN)
                verify(cos_angle > 0.0 ? cosine > 0.0 : cosine < 0.0, "cosine sign");
            else
                skipped++;
            if (clearance(angle - PI / 4.0, PI / 2.0) > MARGIN)
                verify((sin_angle * sin_angle > cos_angle * cos_angle) == (sine * sine > cosine * cosine), "octant");
            else
                skipped++;
        end
    end

    // STIMULUS
    // Inputs change a quarter period after a rising edge, before the model's falling-edge
    // sample, or with `late` a quarter period after the falling edge, so that both orders
    // of en against the model's sample are covered.
    int unsigned random_state = 32'd2463534242;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    task automatic clocks(input int count, input bit late = 1'b0);
        repeat (count) @(posedge clk);
        if (late) @(negedge clk);
        #(TCLK / 4);
    endtask

    // The offset is counted in 1 ns steps because a variable delay would need Verilator's
    // zero-delay scheduling.
    task automatic reset_pulse(input int count, input int offset);
        repeat (offset) #1;
        rst_n = 1'b0;
        clocks(count);
        rst_n = 1'b1;
    endtask

    initial begin
        int unsigned choice;

        // reset
        clocks(4);
        rst_n = 1'b1;
        clocks(2);

        // fixed words
        foreach (WORDS[i]) begin
            tw = WORDS[i];
            en = 1'b1;
            clocks(BURST);
            en = 1'b0;
            clocks(3);
        end

        // en dropped and reset asserted mid-burst
        tw = 24'd262147;
        en = 1'b1;
        clocks(37);
        en = 1'b0;
        clocks(1);
        en = 1'b1;
        clocks(41, 1'b1);
        en = 1'b0;
        clocks(1, 1'b1);
        en = 1'b1;
        clocks(53);
        en = 1'b0;
        clocks(2);
        en = 1'b1;
        clocks(60);
        reset_pulse(2, 9);
        clocks(45, 1'b1);
        reset_pulse(1, 3);
        clocks(30);
        tw = 24'd16777213;
        clocks(70);

        // seeded random words
        for (int i = 0; i < RANDOM_WORDS; i++) begin
            tw = 24'(next_random());
            en = 1'b1;
            clocks(20 + int'(next_random() % 180));
            choice = next_random() % 4;
            case (choice)
                0: begin
                    en = 1'b0;
                    clocks(1 + int'(next_random() % 3), next_random() % 2 == 1);
                end
                1: ;                                // next word without a pause
                2: reset_pulse(1 + int'(next_random() % 2), int'(next_random() % 25));
                default: begin
                    en = 1'b0;
                    clocks(5);
                end
            endcase
        end
        clocks(2);

        $display("rebquad_logic_tb: %0d sign and octant checks skipped", skipped);
        $display("rebquad_logic_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

endmodule
