# ------------------------------------------------------------------------------
# pins.tcl    rx_lane ports, slice side up and core side down
# ------------------------------------------------------------------------------

set_io_pin_constraint -region top:* -pin_names \
  [get_ports {ckw w[*] code[*] trim0[*] trim1[*] cal des_rstb}]

set_io_pin_constraint -region bottom:* -pin_names \
  [get_ports {clk rst_n start enable skip_cal skip_sweep mission force_code[*]
              force_trim0[*] force_trim1[*] deskew[*] slot_marker align_done align_fail
              marker_early marker_late data[*] data_valid framed locked failed
              cal_fail0 cal_fail1 retrain_request fifo_overflow fifo_underflow
              page[*] read_word[*]}]
