module trim_ctrl(clk);
  input clk;
