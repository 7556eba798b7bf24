// tl_block: every logic cell of the taperloop row library, placed and routed by OpenROAD.
// A structural netlist (not synthesised): 1.2 V inputs -> lv chains -> level shifters up -> 3.3 V
// chains -> 3.3 V outputs; one 3.3 V node back down through tl_ls_dn; ties feeding the
// isolation shifter's EN and inverters whose outputs are ports; one generated driver
// (tl_drv_block, taperloop.signoff.block.DRIVER) from a 1.2 V input to a 3.3 V output.
// Ports in capitals: the CDL reader upper-cases names and our LVS pin check
// (signoff.lvs.read_lvsdb) pairs each schematic pin with the layout net of exactly its name.
module tl_block (
  input  A_LV,      // 1.2 V
  input  B_LV,      // 1.2 V
  input  C_LV,      // 1.2 V
  input  D_LV,      // 1.2 V
  output YA_HV,     // 3.3 V
  output YB_HV,     // 3.3 V
  output YC_HV,     // 3.3 V
  output YD_HV,     // 3.3 V (generated driver)
  output YDN_LV,    // 1.2 V (back down from 3.3 V)
  output YTLO_LV,   // 1.2 V, constant 1 (from tl_lv_tielo)
  output YTHI_HV,   // 3.3 V, constant 0 (from tl_hv_tiehi)
  output YTLO_HV    // 3.3 V, constant 1 (from tl_hv_tielo)
);
  wire n1, n2, n3, n4, h1, h2, h3, h4, h5, l1;
  wire m1, m2, c1, c2, en1, t0, t1, t2, d1;

  // path a: lv chain -> cross-coupled shifter -> hv taper; h3 also back down to 1.2 V
  tl_lv_inv_1  u_a_lv1  (.A(A_LV), .Y(n1));
  tl_lv_inv_2  u_a_lv2  (.A(n1),   .Y(n2));
  tl_lv_buf_2  u_a_lvb  (.A(n2),   .Y(n3));
  tl_lv_inv_4  u_a_lv4  (.A(n3),   .Y(n4));
  tl_ls_up_cc  u_a_ls   (.A(n4),   .Y(h1));
  tl_hv_inv_1  u_a_hv1  (.A(h1),   .Y(h2));
  tl_hv_inv_2  u_a_hv2  (.A(h2),   .Y(h3));
  tl_hv_inv_4  u_a_hv4  (.A(h3),   .Y(h4));
  tl_hv_inv_8  u_a_hv8  (.A(h4),   .Y(h5));
  tl_hv_inv_16 u_a_hv16 (.A(h5),   .Y(YA_HV));
  tl_ls_dn     u_a_dn   (.A(h3),   .Y(l1));
  tl_lv_inv_1  u_a_lvo  (.A(l1),   .Y(YDN_LV));

  // path b: current-mirror shifter -> hv buffer
  tl_lv_inv_2  u_b_lv2  (.A(B_LV), .Y(m1));
  tl_ls_up_cm  u_b_ls   (.A(m1),   .Y(m2));
  tl_hv_buf_4  u_b_hvb  (.A(m2),   .Y(YB_HV));

  // path c: isolating shifter, enabled by a 1.2 V tie-high
  tl_lv_tiehi  u_c_en   (.Y(en1));
  tl_lv_inv_1  u_c_lv1  (.A(C_LV), .Y(c1));
  tl_ls_up_iso u_c_ls   (.A(c1), .EN(en1), .Y(c2));
  tl_hv_inv_2  u_c_hv2  (.A(c2),   .Y(YC_HV));

  // path d: the generated cross-domain driver
  tl_lv_buf_2  u_d_lvb  (.A(D_LV), .Y(d1));
  tl_drv_block u_d_drv  (.A(d1),   .Y(YD_HV));

  // ties observed at ports
  tl_lv_tielo  u_t_ll   (.Y(t0));
  tl_lv_inv_1  u_t_lv1  (.A(t0),   .Y(YTLO_LV));
  tl_hv_tiehi  u_t_hh   (.Y(t1));
  tl_hv_inv_1  u_t_hv1  (.A(t1),   .Y(YTHI_HV));
  tl_hv_tielo  u_t_hl   (.Y(t2));
  tl_hv_inv_1  u_t_hv2  (.A(t2),   .Y(YTLO_HV));
endmodule
