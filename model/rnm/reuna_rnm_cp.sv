// Reuna charge pump model
`timescale 1ns/1fs

module reuna_rnm_cp (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic       en,
  input  logic [1:0] icp,
  input  real        vtune_v,
  output real        current_a,
  output logic       vt_low,
  output logic       vt_high
);
  import reuna_rnm_params::*;

  real up_a[4];
  real down_a[4];
  real low_v = value("vt_low_v");
  real high_v = value("vt_high_v");
  bit loaded = 0;

  initial begin
    for (int code = 0; code < 4; code++) begin
      up_a[code] = value($sformatf("icp%0d_up_a", code));
      down_a[code] = value($sformatf("icp%0d_down_a", code));
    end
    current_a = 0.0;
    vt_low = 0;
    vt_high = 0;
    loaded = 1;
  end

  // source on up, sink on dn, nothing in hold or power-down
  always @(up or dn or hold or en or icp or loaded) begin : drive_current
    real drive;
    drive = 0.0;
    if (loaded && en === 1'b1 && hold === 1'b0 && !$isunknown(icp)) begin
      if (up === 1'b1) drive += up_a[icp];
      if (dn === 1'b1) drive -= down_a[icp];
    end
    current_a = drive;
  end

  // compare vtune with the window limits
  always @(vtune_v or en or loaded) begin
    vt_low = loaded && en === 1'b1 && vtune_v < low_v;
    vt_high = loaded && en === 1'b1 && vtune_v > high_v;
  end

endmodule
