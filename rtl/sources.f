rtl/rx_pkg.sv
rtl/retime_2to1.sv
rtl/prbs7_chk.sv
rtl/dll_ctrl.sv
rtl/deskew.sv
rtl/rx_lane.sv
rtl/train_seq.sv
rtl/regs.sv
rtl/rx_ctrl.sv
rtl/repair_mux.sv
rtl/rx_top.sv
