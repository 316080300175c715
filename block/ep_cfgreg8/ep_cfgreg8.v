// ep_cfgreg8: 8-bit triplicated configuration register, structural netlist of kit and
// epiguard cells. The flow reads it as written (SYNTH_NETLIST_FILES); nothing synthesises it.
//
// Each bit has three copies a, b and c, clocked by clk_a, clk_b and clk_c. Copy k of bit i holds
//   biti_k_ldv  ep_maj3_1       votes load_a, load_b and load_c into its own mux select
//   biti_k_fbv  ep_maj3_1       votes the three copies' Q into its own fed-back value
//   biti_k_mux  sg13g2_mux2_1   din[i] when the voted load is 1, else the fed-back value
//   biti_k_rstf ep_tfilt_1      passes rst_n to its own flop once it has held for the filter window
//   biti_k_ff   sg13g2_dfrbp_1  stores on clk_k, cleared by the filtered reset biti_k_rst
// so the only nets that reach more than one copy are the ports din, load_*, rst_n and the
// copies' Q nets biti_a_q, biti_b_q and biti_c_q, which are voter inputs by design. Per bit,
//   biti_qv     ep_maj3_1       votes the three copies' Q onto q[i]
//   biti_rb     ep_dice_lat_1   holds q[i] on rb[i] while rdbk is 0, follows it while rdbk is 1
// and a second bank that stores the same bit in one ep_tmr_dfrbp_1, whose three copies are apart
// inside the cell, on qt[i]:
//   biti_tldv   ep_maj3_1       votes the three loads into its mux select
//   biti_tmux   sg13g2_mux2_1   din[i] when the voted load is 1, else qt[i]
//   biti_trstf  ep_tfilt_1      the filtered reset of the cell
//   biti_tmr    ep_tmr_dfrbp_1  stores on clk_a, clk_b and clk_c together
// A transient on rst_n shorter than the filter window clears no flop, and a strike on one
// copy's filter or its output reaches that copy alone.

module ep_cfgreg8 (clk_a, clk_b, clk_c, rst_n, load_a, load_b, load_c, din, q, rb, qt, rdbk);
  input clk_a, clk_b, clk_c;
  input rst_n;
  input load_a, load_b, load_c;
  input [7:0] din;
  output [7:0] q;
  output [7:0] rb;
  output [7:0] qt;
  input rdbk;

  // bit 0
  wire bit0_a_ld, bit0_a_fb, bit0_a_d, bit0_a_q, bit0_a_rst;
  wire bit0_b_ld, bit0_b_fb, bit0_b_d, bit0_b_q, bit0_b_rst;
  wire bit0_c_ld, bit0_c_fb, bit0_c_d, bit0_c_q, bit0_c_rst;
  ep_maj3_1      bit0_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit0_a_ld));
  ep_maj3_1      bit0_a_fbv (.A(bit0_a_q), .B(bit0_b_q), .C(bit0_c_q), .X(bit0_a_fb));
  sg13g2_mux2_1  bit0_a_mux (.A0(bit0_a_fb), .A1(din[0]), .S(bit0_a_ld), .X(bit0_a_d));
  ep_tfilt_1     bit0_a_rstf (.A(rst_n), .X(bit0_a_rst));
  sg13g2_dfrbp_1 bit0_a_ff  (.CLK(clk_a), .D(bit0_a_d), .RESET_B(bit0_a_rst), .Q(bit0_a_q), .Q_N());
  ep_maj3_1      bit0_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit0_b_ld));
  ep_maj3_1      bit0_b_fbv (.A(bit0_a_q), .B(bit0_b_q), .C(bit0_c_q), .X(bit0_b_fb));
  sg13g2_mux2_1  bit0_b_mux (.A0(bit0_b_fb), .A1(din[0]), .S(bit0_b_ld), .X(bit0_b_d));
  ep_tfilt_1     bit0_b_rstf (.A(rst_n), .X(bit0_b_rst));
  sg13g2_dfrbp_1 bit0_b_ff  (.CLK(clk_b), .D(bit0_b_d), .RESET_B(bit0_b_rst), .Q(bit0_b_q), .Q_N());
  ep_maj3_1      bit0_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit0_c_ld));
  ep_maj3_1      bit0_c_fbv (.A(bit0_a_q), .B(bit0_b_q), .C(bit0_c_q), .X(bit0_c_fb));
  sg13g2_mux2_1  bit0_c_mux (.A0(bit0_c_fb), .A1(din[0]), .S(bit0_c_ld), .X(bit0_c_d));
  ep_tfilt_1     bit0_c_rstf (.A(rst_n), .X(bit0_c_rst));
  sg13g2_dfrbp_1 bit0_c_ff  (.CLK(clk_c), .D(bit0_c_d), .RESET_B(bit0_c_rst), .Q(bit0_c_q), .Q_N());
  ep_maj3_1      bit0_qv    (.A(bit0_a_q), .B(bit0_b_q), .C(bit0_c_q), .X(q[0]));
  ep_dice_lat_1  bit0_rb    (.D(q[0]), .GATE(rdbk), .Q(rb[0]));
  wire bit0_t_ld, bit0_t_d, bit0_t_rst;
  ep_maj3_1      bit0_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit0_t_ld));
  sg13g2_mux2_1  bit0_tmux  (.A0(qt[0]), .A1(din[0]), .S(bit0_t_ld), .X(bit0_t_d));
  ep_tfilt_1     bit0_trstf (.A(rst_n), .X(bit0_t_rst));
  ep_tmr_dfrbp_1 bit0_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit0_t_d), .RESET_B(bit0_t_rst),
                               .Q(qt[0]), .Q_N());

  // bit 1
  wire bit1_a_ld, bit1_a_fb, bit1_a_d, bit1_a_q, bit1_a_rst;
  wire bit1_b_ld, bit1_b_fb, bit1_b_d, bit1_b_q, bit1_b_rst;
  wire bit1_c_ld, bit1_c_fb, bit1_c_d, bit1_c_q, bit1_c_rst;
  ep_maj3_1      bit1_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit1_a_ld));
  ep_maj3_1      bit1_a_fbv (.A(bit1_a_q), .B(bit1_b_q), .C(bit1_c_q), .X(bit1_a_fb));
  sg13g2_mux2_1  bit1_a_mux (.A0(bit1_a_fb), .A1(din[1]), .S(bit1_a_ld), .X(bit1_a_d));
  ep_tfilt_1     bit1_a_rstf (.A(rst_n), .X(bit1_a_rst));
  sg13g2_dfrbp_1 bit1_a_ff  (.CLK(clk_a), .D(bit1_a_d), .RESET_B(bit1_a_rst), .Q(bit1_a_q), .Q_N());
  ep_maj3_1      bit1_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit1_b_ld));
  ep_maj3_1      bit1_b_fbv (.A(bit1_a_q), .B(bit1_b_q), .C(bit1_c_q), .X(bit1_b_fb));
  sg13g2_mux2_1  bit1_b_mux (.A0(bit1_b_fb), .A1(din[1]), .S(bit1_b_ld), .X(bit1_b_d));
  ep_tfilt_1     bit1_b_rstf (.A(rst_n), .X(bit1_b_rst));
  sg13g2_dfrbp_1 bit1_b_ff  (.CLK(clk_b), .D(bit1_b_d), .RESET_B(bit1_b_rst), .Q(bit1_b_q), .Q_N());
  ep_maj3_1      bit1_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit1_c_ld));
  ep_maj3_1      bit1_c_fbv (.A(bit1_a_q), .B(bit1_b_q), .C(bit1_c_q), .X(bit1_c_fb));
  sg13g2_mux2_1  bit1_c_mux (.A0(bit1_c_fb), .A1(din[1]), .S(bit1_c_ld), .X(bit1_c_d));
  ep_tfilt_1     bit1_c_rstf (.A(rst_n), .X(bit1_c_rst));
  sg13g2_dfrbp_1 bit1_c_ff  (.CLK(clk_c), .D(bit1_c_d), .RESET_B(bit1_c_rst), .Q(bit1_c_q), .Q_N());
  ep_maj3_1      bit1_qv    (.A(bit1_a_q), .B(bit1_b_q), .C(bit1_c_q), .X(q[1]));
  ep_dice_lat_1  bit1_rb    (.D(q[1]), .GATE(rdbk), .Q(rb[1]));
  wire bit1_t_ld, bit1_t_d, bit1_t_rst;
  ep_maj3_1      bit1_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit1_t_ld));
  sg13g2_mux2_1  bit1_tmux  (.A0(qt[1]), .A1(din[1]), .S(bit1_t_ld), .X(bit1_t_d));
  ep_tfilt_1     bit1_trstf (.A(rst_n), .X(bit1_t_rst));
  ep_tmr_dfrbp_1 bit1_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit1_t_d), .RESET_B(bit1_t_rst),
                               .Q(qt[1]), .Q_N());

  // bit 2
  wire bit2_a_ld, bit2_a_fb, bit2_a_d, bit2_a_q, bit2_a_rst;
  wire bit2_b_ld, bit2_b_fb, bit2_b_d, bit2_b_q, bit2_b_rst;
  wire bit2_c_ld, bit2_c_fb, bit2_c_d, bit2_c_q, bit2_c_rst;
  ep_maj3_1      bit2_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit2_a_ld));
  ep_maj3_1      bit2_a_fbv (.A(bit2_a_q), .B(bit2_b_q), .C(bit2_c_q), .X(bit2_a_fb));
  sg13g2_mux2_1  bit2_a_mux (.A0(bit2_a_fb), .A1(din[2]), .S(bit2_a_ld), .X(bit2_a_d));
  ep_tfilt_1     bit2_a_rstf (.A(rst_n), .X(bit2_a_rst));
  sg13g2_dfrbp_1 bit2_a_ff  (.CLK(clk_a), .D(bit2_a_d), .RESET_B(bit2_a_rst), .Q(bit2_a_q), .Q_N());
  ep_maj3_1      bit2_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit2_b_ld));
  ep_maj3_1      bit2_b_fbv (.A(bit2_a_q), .B(bit2_b_q), .C(bit2_c_q), .X(bit2_b_fb));
  sg13g2_mux2_1  bit2_b_mux (.A0(bit2_b_fb), .A1(din[2]), .S(bit2_b_ld), .X(bit2_b_d));
  ep_tfilt_1     bit2_b_rstf (.A(rst_n), .X(bit2_b_rst));
  sg13g2_dfrbp_1 bit2_b_ff  (.CLK(clk_b), .D(bit2_b_d), .RESET_B(bit2_b_rst), .Q(bit2_b_q), .Q_N());
  ep_maj3_1      bit2_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit2_c_ld));
  ep_maj3_1      bit2_c_fbv (.A(bit2_a_q), .B(bit2_b_q), .C(bit2_c_q), .X(bit2_c_fb));
  sg13g2_mux2_1  bit2_c_mux (.A0(bit2_c_fb), .A1(din[2]), .S(bit2_c_ld), .X(bit2_c_d));
  ep_tfilt_1     bit2_c_rstf (.A(rst_n), .X(bit2_c_rst));
  sg13g2_dfrbp_1 bit2_c_ff  (.CLK(clk_c), .D(bit2_c_d), .RESET_B(bit2_c_rst), .Q(bit2_c_q), .Q_N());
  ep_maj3_1      bit2_qv    (.A(bit2_a_q), .B(bit2_b_q), .C(bit2_c_q), .X(q[2]));
  ep_dice_lat_1  bit2_rb    (.D(q[2]), .GATE(rdbk), .Q(rb[2]));
  wire bit2_t_ld, bit2_t_d, bit2_t_rst;
  ep_maj3_1      bit2_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit2_t_ld));
  sg13g2_mux2_1  bit2_tmux  (.A0(qt[2]), .A1(din[2]), .S(bit2_t_ld), .X(bit2_t_d));
  ep_tfilt_1     bit2_trstf (.A(rst_n), .X(bit2_t_rst));
  ep_tmr_dfrbp_1 bit2_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit2_t_d), .RESET_B(bit2_t_rst),
                               .Q(qt[2]), .Q_N());

  // bit 3
  wire bit3_a_ld, bit3_a_fb, bit3_a_d, bit3_a_q, bit3_a_rst;
  wire bit3_b_ld, bit3_b_fb, bit3_b_d, bit3_b_q, bit3_b_rst;
  wire bit3_c_ld, bit3_c_fb, bit3_c_d, bit3_c_q, bit3_c_rst;
  ep_maj3_1      bit3_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit3_a_ld));
  ep_maj3_1      bit3_a_fbv (.A(bit3_a_q), .B(bit3_b_q), .C(bit3_c_q), .X(bit3_a_fb));
  sg13g2_mux2_1  bit3_a_mux (.A0(bit3_a_fb), .A1(din[3]), .S(bit3_a_ld), .X(bit3_a_d));
  ep_tfilt_1     bit3_a_rstf (.A(rst_n), .X(bit3_a_rst));
  sg13g2_dfrbp_1 bit3_a_ff  (.CLK(clk_a), .D(bit3_a_d), .RESET_B(bit3_a_rst), .Q(bit3_a_q), .Q_N());
  ep_maj3_1      bit3_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit3_b_ld));
  ep_maj3_1      bit3_b_fbv (.A(bit3_a_q), .B(bit3_b_q), .C(bit3_c_q), .X(bit3_b_fb));
  sg13g2_mux2_1  bit3_b_mux (.A0(bit3_b_fb), .A1(din[3]), .S(bit3_b_ld), .X(bit3_b_d));
  ep_tfilt_1     bit3_b_rstf (.A(rst_n), .X(bit3_b_rst));
  sg13g2_dfrbp_1 bit3_b_ff  (.CLK(clk_b), .D(bit3_b_d), .RESET_B(bit3_b_rst), .Q(bit3_b_q), .Q_N());
  ep_maj3_1      bit3_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit3_c_ld));
  ep_maj3_1      bit3_c_fbv (.A(bit3_a_q), .B(bit3_b_q), .C(bit3_c_q), .X(bit3_c_fb));
  sg13g2_mux2_1  bit3_c_mux (.A0(bit3_c_fb), .A1(din[3]), .S(bit3_c_ld), .X(bit3_c_d));
  ep_tfilt_1     bit3_c_rstf (.A(rst_n), .X(bit3_c_rst));
  sg13g2_dfrbp_1 bit3_c_ff  (.CLK(clk_c), .D(bit3_c_d), .RESET_B(bit3_c_rst), .Q(bit3_c_q), .Q_N());
  ep_maj3_1      bit3_qv    (.A(bit3_a_q), .B(bit3_b_q), .C(bit3_c_q), .X(q[3]));
  ep_dice_lat_1  bit3_rb    (.D(q[3]), .GATE(rdbk), .Q(rb[3]));
  wire bit3_t_ld, bit3_t_d, bit3_t_rst;
  ep_maj3_1      bit3_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit3_t_ld));
  sg13g2_mux2_1  bit3_tmux  (.A0(qt[3]), .A1(din[3]), .S(bit3_t_ld), .X(bit3_t_d));
  ep_tfilt_1     bit3_trstf (.A(rst_n), .X(bit3_t_rst));
  ep_tmr_dfrbp_1 bit3_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit3_t_d), .RESET_B(bit3_t_rst),
                               .Q(qt[3]), .Q_N());

  // bit 4
  wire bit4_a_ld, bit4_a_fb, bit4_a_d, bit4_a_q, bit4_a_rst;
  wire bit4_b_ld, bit4_b_fb, bit4_b_d, bit4_b_q, bit4_b_rst;
  wire bit4_c_ld, bit4_c_fb, bit4_c_d, bit4_c_q, bit4_c_rst;
  ep_maj3_1      bit4_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit4_a_ld));
  ep_maj3_1      bit4_a_fbv (.A(bit4_a_q), .B(bit4_b_q), .C(bit4_c_q), .X(bit4_a_fb));
  sg13g2_mux2_1  bit4_a_mux (.A0(bit4_a_fb), .A1(din[4]), .S(bit4_a_ld), .X(bit4_a_d));
  ep_tfilt_1     bit4_a_rstf (.A(rst_n), .X(bit4_a_rst));
  sg13g2_dfrbp_1 bit4_a_ff  (.CLK(clk_a), .D(bit4_a_d), .RESET_B(bit4_a_rst), .Q(bit4_a_q), .Q_N());
  ep_maj3_1      bit4_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit4_b_ld));
  ep_maj3_1      bit4_b_fbv (.A(bit4_a_q), .B(bit4_b_q), .C(bit4_c_q), .X(bit4_b_fb));
  sg13g2_mux2_1  bit4_b_mux (.A0(bit4_b_fb), .A1(din[4]), .S(bit4_b_ld), .X(bit4_b_d));
  ep_tfilt_1     bit4_b_rstf (.A(rst_n), .X(bit4_b_rst));
  sg13g2_dfrbp_1 bit4_b_ff  (.CLK(clk_b), .D(bit4_b_d), .RESET_B(bit4_b_rst), .Q(bit4_b_q), .Q_N());
  ep_maj3_1      bit4_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit4_c_ld));
  ep_maj3_1      bit4_c_fbv (.A(bit4_a_q), .B(bit4_b_q), .C(bit4_c_q), .X(bit4_c_fb));
  sg13g2_mux2_1  bit4_c_mux (.A0(bit4_c_fb), .A1(din[4]), .S(bit4_c_ld), .X(bit4_c_d));
  ep_tfilt_1     bit4_c_rstf (.A(rst_n), .X(bit4_c_rst));
  sg13g2_dfrbp_1 bit4_c_ff  (.CLK(clk_c), .D(bit4_c_d), .RESET_B(bit4_c_rst), .Q(bit4_c_q), .Q_N());
  ep_maj3_1      bit4_qv    (.A(bit4_a_q), .B(bit4_b_q), .C(bit4_c_q), .X(q[4]));
  ep_dice_lat_1  bit4_rb    (.D(q[4]), .GATE(rdbk), .Q(rb[4]));
  wire bit4_t_ld, bit4_t_d, bit4_t_rst;
  ep_maj3_1      bit4_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit4_t_ld));
  sg13g2_mux2_1  bit4_tmux  (.A0(qt[4]), .A1(din[4]), .S(bit4_t_ld), .X(bit4_t_d));
  ep_tfilt_1     bit4_trstf (.A(rst_n), .X(bit4_t_rst));
  ep_tmr_dfrbp_1 bit4_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit4_t_d), .RESET_B(bit4_t_rst),
                               .Q(qt[4]), .Q_N());

  // bit 5
  wire bit5_a_ld, bit5_a_fb, bit5_a_d, bit5_a_q, bit5_a_rst;
  wire bit5_b_ld, bit5_b_fb, bit5_b_d, bit5_b_q, bit5_b_rst;
  wire bit5_c_ld, bit5_c_fb, bit5_c_d, bit5_c_q, bit5_c_rst;
  ep_maj3_1      bit5_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit5_a_ld));
  ep_maj3_1      bit5_a_fbv (.A(bit5_a_q), .B(bit5_b_q), .C(bit5_c_q), .X(bit5_a_fb));
  sg13g2_mux2_1  bit5_a_mux (.A0(bit5_a_fb), .A1(din[5]), .S(bit5_a_ld), .X(bit5_a_d));
  ep_tfilt_1     bit5_a_rstf (.A(rst_n), .X(bit5_a_rst));
  sg13g2_dfrbp_1 bit5_a_ff  (.CLK(clk_a), .D(bit5_a_d), .RESET_B(bit5_a_rst), .Q(bit5_a_q), .Q_N());
  ep_maj3_1      bit5_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit5_b_ld));
  ep_maj3_1      bit5_b_fbv (.A(bit5_a_q), .B(bit5_b_q), .C(bit5_c_q), .X(bit5_b_fb));
  sg13g2_mux2_1  bit5_b_mux (.A0(bit5_b_fb), .A1(din[5]), .S(bit5_b_ld), .X(bit5_b_d));
  ep_tfilt_1     bit5_b_rstf (.A(rst_n), .X(bit5_b_rst));
  sg13g2_dfrbp_1 bit5_b_ff  (.CLK(clk_b), .D(bit5_b_d), .RESET_B(bit5_b_rst), .Q(bit5_b_q), .Q_N());
  ep_maj3_1      bit5_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit5_c_ld));
  ep_maj3_1      bit5_c_fbv (.A(bit5_a_q), .B(bit5_b_q), .C(bit5_c_q), .X(bit5_c_fb));
  sg13g2_mux2_1  bit5_c_mux (.A0(bit5_c_fb), .A1(din[5]), .S(bit5_c_ld), .X(bit5_c_d));
  ep_tfilt_1     bit5_c_rstf (.A(rst_n), .X(bit5_c_rst));
  sg13g2_dfrbp_1 bit5_c_ff  (.CLK(clk_c), .D(bit5_c_d), .RESET_B(bit5_c_rst), .Q(bit5_c_q), .Q_N());
  ep_maj3_1      bit5_qv    (.A(bit5_a_q), .B(bit5_b_q), .C(bit5_c_q), .X(q[5]));
  ep_dice_lat_1  bit5_rb    (.D(q[5]), .GATE(rdbk), .Q(rb[5]));
  wire bit5_t_ld, bit5_t_d, bit5_t_rst;
  ep_maj3_1      bit5_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit5_t_ld));
  sg13g2_mux2_1  bit5_tmux  (.A0(qt[5]), .A1(din[5]), .S(bit5_t_ld), .X(bit5_t_d));
  ep_tfilt_1     bit5_trstf (.A(rst_n), .X(bit5_t_rst));
  ep_tmr_dfrbp_1 bit5_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit5_t_d), .RESET_B(bit5_t_rst),
                               .Q(qt[5]), .Q_N());

  // bit 6
  wire bit6_a_ld, bit6_a_fb, bit6_a_d, bit6_a_q, bit6_a_rst;
  wire bit6_b_ld, bit6_b_fb, bit6_b_d, bit6_b_q, bit6_b_rst;
  wire bit6_c_ld, bit6_c_fb, bit6_c_d, bit6_c_q, bit6_c_rst;
  ep_maj3_1      bit6_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit6_a_ld));
  ep_maj3_1      bit6_a_fbv (.A(bit6_a_q), .B(bit6_b_q), .C(bit6_c_q), .X(bit6_a_fb));
  sg13g2_mux2_1  bit6_a_mux (.A0(bit6_a_fb), .A1(din[6]), .S(bit6_a_ld), .X(bit6_a_d));
  ep_tfilt_1     bit6_a_rstf (.A(rst_n), .X(bit6_a_rst));
  sg13g2_dfrbp_1 bit6_a_ff  (.CLK(clk_a), .D(bit6_a_d), .RESET_B(bit6_a_rst), .Q(bit6_a_q), .Q_N());
  ep_maj3_1      bit6_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit6_b_ld));
  ep_maj3_1      bit6_b_fbv (.A(bit6_a_q), .B(bit6_b_q), .C(bit6_c_q), .X(bit6_b_fb));
  sg13g2_mux2_1  bit6_b_mux (.A0(bit6_b_fb), .A1(din[6]), .S(bit6_b_ld), .X(bit6_b_d));
  ep_tfilt_1     bit6_b_rstf (.A(rst_n), .X(bit6_b_rst));
  sg13g2_dfrbp_1 bit6_b_ff  (.CLK(clk_b), .D(bit6_b_d), .RESET_B(bit6_b_rst), .Q(bit6_b_q), .Q_N());
  ep_maj3_1      bit6_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit6_c_ld));
  ep_maj3_1      bit6_c_fbv (.A(bit6_a_q), .B(bit6_b_q), .C(bit6_c_q), .X(bit6_c_fb));
  sg13g2_mux2_1  bit6_c_mux (.A0(bit6_c_fb), .A1(din[6]), .S(bit6_c_ld), .X(bit6_c_d));
  ep_tfilt_1     bit6_c_rstf (.A(rst_n), .X(bit6_c_rst));
  sg13g2_dfrbp_1 bit6_c_ff  (.CLK(clk_c), .D(bit6_c_d), .RESET_B(bit6_c_rst), .Q(bit6_c_q), .Q_N());
  ep_maj3_1      bit6_qv    (.A(bit6_a_q), .B(bit6_b_q), .C(bit6_c_q), .X(q[6]));
  ep_dice_lat_1  bit6_rb    (.D(q[6]), .GATE(rdbk), .Q(rb[6]));
  wire bit6_t_ld, bit6_t_d, bit6_t_rst;
  ep_maj3_1      bit6_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit6_t_ld));
  sg13g2_mux2_1  bit6_tmux  (.A0(qt[6]), .A1(din[6]), .S(bit6_t_ld), .X(bit6_t_d));
  ep_tfilt_1     bit6_trstf (.A(rst_n), .X(bit6_t_rst));
  ep_tmr_dfrbp_1 bit6_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit6_t_d), .RESET_B(bit6_t_rst),
                               .Q(qt[6]), .Q_N());

  // bit 7
  wire bit7_a_ld, bit7_a_fb, bit7_a_d, bit7_a_q, bit7_a_rst;
  wire bit7_b_ld, bit7_b_fb, bit7_b_d, bit7_b_q, bit7_b_rst;
  wire bit7_c_ld, bit7_c_fb, bit7_c_d, bit7_c_q, bit7_c_rst;
  ep_maj3_1      bit7_a_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit7_a_ld));
  ep_maj3_1      bit7_a_fbv (.A(bit7_a_q), .B(bit7_b_q), .C(bit7_c_q), .X(bit7_a_fb));
  sg13g2_mux2_1  bit7_a_mux (.A0(bit7_a_fb), .A1(din[7]), .S(bit7_a_ld), .X(bit7_a_d));
  ep_tfilt_1     bit7_a_rstf (.A(rst_n), .X(bit7_a_rst));
  sg13g2_dfrbp_1 bit7_a_ff  (.CLK(clk_a), .D(bit7_a_d), .RESET_B(bit7_a_rst), .Q(bit7_a_q), .Q_N());
  ep_maj3_1      bit7_b_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit7_b_ld));
  ep_maj3_1      bit7_b_fbv (.A(bit7_a_q), .B(bit7_b_q), .C(bit7_c_q), .X(bit7_b_fb));
  sg13g2_mux2_1  bit7_b_mux (.A0(bit7_b_fb), .A1(din[7]), .S(bit7_b_ld), .X(bit7_b_d));
  ep_tfilt_1     bit7_b_rstf (.A(rst_n), .X(bit7_b_rst));
  sg13g2_dfrbp_1 bit7_b_ff  (.CLK(clk_b), .D(bit7_b_d), .RESET_B(bit7_b_rst), .Q(bit7_b_q), .Q_N());
  ep_maj3_1      bit7_c_ldv (.A(load_a), .B(load_b), .C(load_c), .X(bit7_c_ld));
  ep_maj3_1      bit7_c_fbv (.A(bit7_a_q), .B(bit7_b_q), .C(bit7_c_q), .X(bit7_c_fb));
  sg13g2_mux2_1  bit7_c_mux (.A0(bit7_c_fb), .A1(din[7]), .S(bit7_c_ld), .X(bit7_c_d));
  ep_tfilt_1     bit7_c_rstf (.A(rst_n), .X(bit7_c_rst));
  sg13g2_dfrbp_1 bit7_c_ff  (.CLK(clk_c), .D(bit7_c_d), .RESET_B(bit7_c_rst), .Q(bit7_c_q), .Q_N());
  ep_maj3_1      bit7_qv    (.A(bit7_a_q), .B(bit7_b_q), .C(bit7_c_q), .X(q[7]));
  ep_dice_lat_1  bit7_rb    (.D(q[7]), .GATE(rdbk), .Q(rb[7]));
  wire bit7_t_ld, bit7_t_d, bit7_t_rst;
  ep_maj3_1      bit7_tldv  (.A(load_a), .B(load_b), .C(load_c), .X(bit7_t_ld));
  sg13g2_mux2_1  bit7_tmux  (.A0(qt[7]), .A1(din[7]), .S(bit7_t_ld), .X(bit7_t_d));
  ep_tfilt_1     bit7_trstf (.A(rst_n), .X(bit7_t_rst));
  ep_tmr_dfrbp_1 bit7_tmr   (.CLK_A(clk_a), .CLK_B(clk_b), .CLK_C(clk_c), .D(bit7_t_d), .RESET_B(bit7_t_rst),
                               .Q(qt[7]), .Q_N());
endmodule
