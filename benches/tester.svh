// Production tester's currents and comparator threshold for the SystemVerilog
// benches. They must equal Btest and Bcompare in benches/tester.inc.
localparam real THRESHOLD    = 53.8e-3;
localparam real LOW_CURRENT  = 5e-6;
localparam real HIGH_CURRENT = 25e-6;
