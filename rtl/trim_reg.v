// trim_reg: bias-trim register for the dac5 current DACs, one NBITS-bit code per stage.
// Serial load (three-wire, like the chip's test interface): while shift is high, every rising
// clk edge shifts sdi into a staging register, MSB of the last stage first. A clk edge with
// load high copies the staging register to the DAC codes q, so the bias does not glitch while
// a new code is shifted in. rst (asynchronous, active high) sets every code to mid-code
// (1 << (NBITS-1)), the code the trim range is centred on, and clears the staging register.
// q[NBITS*k +: NBITS] is the code of stage k (bit 0 = DAC LSB). sdo chains further registers.
module trim_reg #(
    parameter integer NSTAGE = 2,
    parameter integer NBITS  = 5
) (
    input  wire clk,
    input  wire rst,
    input  wire sdi,
    input  wire shift,
    input  wire load,
    output wire sdo,
    output reg  [NSTAGE*NBITS-1:0] q
);
    localparam integer W = NSTAGE * NBITS;
    localparam [NBITS-1:0] MID = 1 << (NBITS - 1);

    reg [W-1:0] stage_sr;
    assign sdo = stage_sr[W-1];

    always @(posedge clk or posedge rst) begin
        if (rst) begin
            stage_sr <= {W{1'b0}};
            q        <= {NSTAGE{MID}};
        end else begin
            if (shift)
                stage_sr <= {stage_sr[W-2:0], sdi};
            if (load)
                q <= stage_sr;
        end
    end
endmodule
