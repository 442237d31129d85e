// Real-number model of rebquad: the logic's RTL drives tables characterised from the transistor circuit.

module rebquad_model #(
    parameter TABLES = "."                   // folder of dac.tab, core.tab and residue.tab
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [23:0] tw,
    output logic [6:0]  d,
    output logic        sel,
    output logic        neg_sin,
    output logic        neg_cos,
    output real         sine,                       // V, sin_p - sin_n at mid-interval
    output real         cosine                      // V, cos_p - cos_n at mid-interval
);

    // LOGIC
    rebquad_logic logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .tw      (tw),
        .d       (d),
        .sel     (sel),
        .neg_sin (neg_sin),
        .neg_cos (neg_cos)
    );

    // TABLES
    real dac_x [128];                               // folded phase on the triangle at each code
    real core_x [8][128];                           // triangle phase of each DC point, by octant
    real core_sine [8][128];                        // V, differential sine output there
    real core_cosine [8][128];                      // V, differential cosine output there
    localparam int MAX_SIZES = 8;
    localparam int SINE_SHAPER = 0, COSINE_SHAPER = 1, LOADS = 2;
    int  sizes;                                     // step sizes fitted, in rising order
    int  size_codes [MAX_SIZES];                    // code step of each size
    real rho_sine_shaper [MAX_SIZES][2];            // share of a sine-shaper step left at mid-interval,
    real rho_cosine_shaper [MAX_SIZES][2];          // as seen on the sine [0] and cosine [1] outputs
    real rho_load [MAX_SIZES][2];                   // share of an output step left by the loads
    real glitch_sine [8];                           // V, further residue on entering an octant
    real glitch_cosine [8];

    function automatic int open_table(input string name);
        int file;
        file = $fopen($sformatf("%0s/%0s", TABLES, name), "r");
        if (file == 0) $fatal(1, "rebquad_model: %s/%s is missing", TABLES, name);
        return file;
    endfunction

    function automatic real read_value(input int file, input string name);
        real value;
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "rebquad_model: %s/%s is short or garbled", TABLES, name);
        return value;
    endfunction

    initial begin
        int file;

        file = open_table("dac.tab");
        for (int code = 0; code < 128; code++) dac_x[code] = read_value(file, "dac.tab");
        $fclose(file);

        file = open_table("core.tab");
        for (int octant = 0; octant < 8; octant++) begin
            for (int code = 0; code < 128; code++) begin
                core_x[octant][code]      = read_value(file, "core.tab");
                core_sine[octant][code]   = read_value(file, "core.tab");
                core_cosine[octant][code] = read_value(file, "core.tab");
            end
        end
        $fclose(file);

        file = open_table("residue.tab");
        sizes = $rtoi(read_value(file, "residue.tab"));
        if (sizes < 1 || sizes > MAX_SIZES) $fatal(1, "rebquad_model: residue.tab holds %0d step sizes", sizes);
        for (int size = 0; size < sizes; size++) begin
            size_codes[size] = $rtoi(read_value(file, "residue.tab"));
            if (size > 0 && size_codes[size] <= size_codes[size - 1])
                $fatal(1, "rebquad_model: the step sizes of residue.tab do not rise");
            for (int side = 0; side < 2; side++) rho_sine_shaper[size][side] = read_value(file, "residue.tab");
            for (int side = 0; side < 2; side++) rho_cosine_shaper[size][side] = read_value(file, "residue.tab");
            for (int side = 0; side < 2; side++) rho_load[size][side] = read_value(file, "residue.tab");
        end
        for (int octant = 0; octant < 8; octant++) begin
            glitch_sine[octant]   = read_value(file, "residue.tab");
            glitch_cosine[octant] = read_value(file, "residue.tab");
        end
        $fclose(file);
    end

    // DUAL SHAPER, COMBINER AND LOADS
    // The DC transfer of an octant is linear between its measured points. Beyond the
    // end points the end segment is extended.
    function automatic real transfer(input logic [2:0] octant, input real x, input bit on_cosine);
        int low;
        real weight, left, right;
        low = 0;
        for (int code = 1; code < 127; code++) begin
            if (x >= core_x[octant][code]) low = code;
        end
        weight = (x - core_x[octant][low]) / (core_x[octant][low + 1] - core_x[octant][low]);
        left   = on_cosine ? core_cosine[octant][low] : core_sine[octant][low];
        right  = on_cosine ? core_cosine[octant][low + 1] : core_sine[octant][low + 1];
        return left + weight * (right - left);
    endfunction

    // SHARES BY STEP SIZE
    // Linear in the code step between the fitted sizes, held at the end sizes beyond them.
    function automatic real share_at(input int step, input int which, input int side);
        int  low;
        real weight;
        low = 0;
        for (int size = 1; size < sizes - 1; size++) begin
            if (step >= size_codes[size]) low = size;
        end
        if (sizes == 1 || step <= size_codes[0]) begin
            low = 0;
            weight = 0.0;
        end else if (step >= size_codes[sizes - 1]) begin
            low = sizes - 2;
            weight = 1.0;
        end else begin
            weight = real'(step - size_codes[low]) / real'(size_codes[low + 1] - size_codes[low]);
        end
        case (which)
            SINE_SHAPER:   return rho_sine_shaper[low][side] + weight * (rho_sine_shaper[low + 1][side] - rho_sine_shaper[low][side]);
            COSINE_SHAPER: return rho_cosine_shaper[low][side] + weight * (rho_cosine_shaper[low + 1][side] - rho_cosine_shaper[low][side]);
            default:       return rho_load[low][side] + weight * (rho_load[low + 1][side] - rho_load[low][side]);
        endcase
    endfunction

    // MID-INTERVAL SAMPLES
    // The octant is rebuilt from the decoder's outputs: o2 = neg_sin, o1 = neg_sin ^ neg_cos,
    // o0 = sel ^ o1. Each shaper settles from the previous code at its own rate under the
    // present routing, because the combiner swaps at once, and the loads settle from the
    // previous output. Every share is taken at the code step of this edge. Entering an
    // octant adds the switches' own residue. The sine output is fed by the cosine shaper
    // while sel is high, the cosine output while it is low.
    logic [2:0] octant;
    logic [2:0] last_octant;
    logic [6:0] last_d;
    logic       awake;
    int         step;                               // codes the triangle moved on this edge
    real        sine_static, cosine_static;
    real        sine_shaper, cosine_shaper;
    real        last_sine, last_cosine;

    assign octant = {neg_sin, neg_sin ^ neg_cos, sel ^ neg_sin ^ neg_cos};

    always @(negedge clk) begin
        if (!en) begin
            sine   = 0.0;
            cosine = 0.0;
            awake  = 1'b0;
        end else begin
            sine_static   = transfer(octant, dac_x[d], 1'b0);
            cosine_static = transfer(octant, dac_x[d], 1'b1);
            if (!awake) begin
                last_sine   = sine_static;
                last_cosine = cosine_static;
                last_octant = octant;
                last_d      = d;
                awake       = 1'b1;
            end
            step          = int'(d) - int'(last_d);
            if (step < 0) step = -step;
            sine_shaper   = transfer(octant, dac_x[last_d], 1'b0);
            cosine_shaper = transfer(octant, dac_x[last_d], 1'b1);
            sine   = sine_static + share_at(step, sel ? COSINE_SHAPER : SINE_SHAPER, 0) * (sine_shaper - sine_static)
                   + share_at(step, LOADS, 0) * (last_sine - sine_static);
            cosine = cosine_static + share_at(step, sel ? SINE_SHAPER : COSINE_SHAPER, 1) * (cosine_shaper - cosine_static)
                   + share_at(step, LOADS, 1) * (last_cosine - cosine_static);
            if (octant != last_octant) begin
                sine   = sine + glitch_sine[octant];
                cosine = cosine + glitch_cosine[octant];
            end
            last_sine   = sine_static;
            last_cosine = cosine_static;
            last_octant = octant;
            last_d      = d;
        end
    end

endmodule
