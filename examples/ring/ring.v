// ---------------------------------------------------------------------------
// ring.v: netlist of the ring section example
// ---------------------------------------------------------------------------

module ring (iovdd, iovss, data0, data1, data2);
  inout iovdd;
  inout iovss;
  inout data0;
  inout data1;
  inout data2;

  wire vdd;
  wire vss;

  // Only the supply pads tie the rails to named nets, so every other rail
  // terminal of the ring is left for connect_by_abutment to join.
  sg13g2_IOPadIOVdd pad_iovdd (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  sg13g2_IOPadIOVss pad_iovss (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));

  // signal pads
  rhio_inout_16ma       pad_data0 (.pad(data0));
  sg13g2_IOPadInOut16mA pad_data1 (.pad(data1));
  rhio_inout_16ma       pad_data2 (.pad(data2));
endmodule
