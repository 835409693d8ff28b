// Successive-approximation sequencer of the giebel-sar macro.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst,
    input  logic       comp,
    output logic       trk,
    output logic       tps,
    output logic       drv,
    output logic       cen,
    output logic       settled,
    output logic       ready,
    output logic       valid,
    output logic [9:0] d,
    output logic [9:0] dout
);

    localparam logic [3:0] LAST_CYCLE = 4'd13;
    localparam logic [9:0] MSB = 10'b1000000000;

    logic [1:0] release_sync;
    logic       running;     // second synchroniser stage, high from the first track on
    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic       holding;     // past the track of the present frame
    logic       sampled;     // top plates opened, half a cycle before trk falls
    logic       converting;
    logic [9:0] pointer;
    logic [9:0] decided;

    assign cycle_next = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

    // RESET RELEASE
    always_ff @(posedge clk or posedge rst)
        if (rst)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // FRAME SEQUENCE
    // The counter rests at the first track cycle, so the edge that releases the second
    // synchroniser stage starts a frame. No register reads the first stage.
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            cycle   <= 4'd0;
            holding <= 1'b0;
            settled <= 1'b0;
        end else if (running) begin
            cycle   <= cycle_next;
            holding <= cycle_next > 4'd2;
            settled <= settled | (cycle_next == 4'd2);
        end

    // running rises alone at the release edge and holding moves only while running is
    // steady, so neither gate can glitch.
    assign trk   = running & ~holding;
    assign ready = running;

    // Both inputs change on opposite clock edges, so the gate cannot glitch.
    assign tps = trk & ~sampled;

    // BIT CYCLES
    assign decided = (d & ~pointer) | (comp ? pointer : 10'd0);

    always_ff @(negedge clk or posedge rst)
        if (rst) begin
            sampled    <= 1'b0;
            converting <= 1'b0;
            pointer    <= 10'd0;
            d          <= 10'd0;
            dout       <= 10'd0;
            valid      <= 1'b0;
        end else begin
            sampled    <= cycle == 4'd2;
            converting <= cycle >= 4'd3 && cycle < LAST_CYCLE;
            valid      <= pointer[0];

            if (cycle == 4'd3) begin
                pointer <= MSB;
                d       <= MSB;
            end else if (pointer != 10'd0) begin
                pointer <= pointer >> 1;
                d       <= decided | (pointer >> 1);
            end

            if (pointer[0])
                dout <= decided;
        end

    assign drv = converting;
    assign cen = converting;

endmodule
