// Phase accumulator and octant decoder of the rebquad quadrature DDS.

module rebquad_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [23:0] tw,       // tuning word, f0 = fclk * tw / 2^24
    output logic [6:0]  d,        // folded phase code to the DAC
    output logic        sel,      // 1: shapers swap loads
    output logic        neg_sin,
    output logic        neg_cos
);

    logic [23:0] phase;
    logic [2:0]  octant;
    logic [6:0]  fine;

    // PHASE ACCUMULATOR
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
        end else if (!en) begin
            phase <= '0;
        end else begin
            phase <= phase + tw;
        end
    end

    // OCTANT DECODER
    assign octant = phase[23:21];
    assign fine   = phase[20:14];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d       <= '0;
            sel     <= 1'b0;
            neg_sin <= 1'b0;
            neg_cos <= 1'b0;
        end else begin
            d       <= octant[0] ? ~fine : fine;
            sel     <= octant[1] ^ octant[0];
            neg_sin <= octant[2];
            neg_cos <= octant[2] ^ octant[1];
        end
    end

endmodule
