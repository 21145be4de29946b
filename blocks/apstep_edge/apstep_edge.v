// apstep_edge - a small chip-edge block for the apstep level-shifter row cells (issue 9).
//
// 1.2 V core logic (kit sg13g2 cells after synthesis): a 24-bit LFSR, a 12-bit counter,
// a comparator and a few mixing gates, all clocked by clk (a 1.2 V core clock).
// 3.3 V inputs come in through apstep_lsdn_1 / apstep_lsdn_2, inputs from a low-voltage
// domain (VDDL, 0.4 .. 1.32 V; the block's VDDL supply pin) through apstep_lswr_1 /
// apstep_lswr_2 (all synchronised);
// registered core outputs leave at 3.3 V through apstep_lsup_1 / _2 / _4 and
// apstep_lsupen_1, whose ISO inputs are 3.3 V pins of the block.
// The level shifters are instanced by name (u_dn*, u_wr*, u_up*, u_upen*); tests refer to them.
module apstep_edge (
    input  wire       clk,       // 1.2 V core clock
    input  wire       rst_n_hv,  // 3.3 V
    input  wire       en_hv,     // 3.3 V
    input  wire       load_hv,   // 3.3 V
    input  wire [1:0] seed_hv,   // 3.3 V
    input  wire [1:0] iso_hv,    // 3.3 V isolation controls of the two apstep_lsupen_1
    input  wire [1:0] tap_lv,    // VDDL domain: two taps of the low-voltage logic, mixed into the LFSR
    output wire [8:0] out_hv     // 3.3 V
);
  // ---- 3.3 V -> 1.2 V
  wire rst_n_a, en_a, load_a;
  wire [1:0] seed_a;
  apstep_lsdn_1 u_dn_rst   (.A(rst_n_hv),   .X(rst_n_a));
  apstep_lsdn_1 u_dn_en    (.A(en_hv),      .X(en_a));
  apstep_lsdn_1 u_dn_load  (.A(load_hv),    .X(load_a));
  apstep_lsdn_2 u_dn_seed0 (.A(seed_hv[0]), .X(seed_a[0]));
  apstep_lsdn_2 u_dn_seed1 (.A(seed_hv[1]), .X(seed_a[1]));

  // ---- VDDL -> 1.2 V
  wire [1:0] tap_a;
  apstep_lswr_1 u_wr1_0 (.A(tap_lv[0]), .X(tap_a[0]));
  apstep_lswr_2 u_wr2_0 (.A(tap_lv[1]), .X(tap_a[1]));

  // ---- synchronisers (two flops each)
  reg [6:0] s1, s2;
  always @(posedge clk) begin
    s1 <= {tap_a, seed_a, load_a, en_a, rst_n_a};
    s2 <= s1;
  end
  wire rst_n = s2[0], en = s2[1], load = s2[2];
  wire [1:0] seed = s2[4:3];
  wire [1:0] tap = s2[6:5];

  // ---- core logic
  reg [23:0] lfsr;
  reg [11:0] cnt;
  reg [8:0]  q;
  wire fb = lfsr[23] ^ lfsr[22] ^ lfsr[21] ^ lfsr[16] ^ (tap[0] & tap[1]);   // x^24+x^23+x^22+x^17+1, perturbed by the taps
  wire [11:0] mix = lfsr[11:0] ^ lfsr[23:12];
  wire hit = (cnt == mix);
  wire above = (cnt > lfsr[19:8]);
  always @(posedge clk) begin
    if (!rst_n) begin
      lfsr <= 24'h000001;
      cnt  <= 12'd0;
      q    <= 9'd0;
    end else begin
      if (load)
        lfsr <= {lfsr[21:0], seed};
      else if (en)
        lfsr <= {lfsr[22:0], fb};
      if (en)
        cnt <= hit ? 12'd0 : cnt + 12'd1;
      q[0] <= ^lfsr[7:0];
      q[1] <= ^lfsr[15:8];
      q[2] <= ^lfsr[23:16];
      q[3] <= hit;
      q[4] <= above;
      q[5] <= cnt[11] & ~cnt[0] | (mix[5:0] == 6'h2a);
      q[6] <= &cnt[3:0] ^ lfsr[5] ^ tap[0];
      q[7] <= (cnt[7:4] + lfsr[3:0]) > 4'd9;
      q[8] <= |(cnt[11:8] & lfsr[11:8]);
    end
  end

  // ---- 1.2 V -> 3.3 V
  apstep_lsup_1   u_up1_0  (.A(q[0]), .X(out_hv[0]));
  apstep_lsup_1   u_up1_1  (.A(q[1]), .X(out_hv[1]));
  apstep_lsup_1   u_up1_2  (.A(q[2]), .X(out_hv[2]));
  apstep_lsup_2   u_up2_0  (.A(q[3]), .X(out_hv[3]));
  apstep_lsup_2   u_up2_1  (.A(q[4]), .X(out_hv[4]));
  apstep_lsup_4   u_up4_0  (.A(q[5]), .X(out_hv[5]));
  apstep_lsup_4   u_up4_1  (.A(q[6]), .X(out_hv[6]));
  apstep_lsupen_1 u_upen_0 (.A(q[7]), .ISO(iso_hv[0]), .X(out_hv[7]));
  apstep_lsupen_1 u_upen_1 (.A(q[8]), .ISO(iso_hv[1]), .X(out_hv[8]));
endmodule
