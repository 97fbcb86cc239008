# Targets for the sizer's unit tests: the design's own, with candidate lengths from the small table.
[ota]
ibias_ua = 10.0
peak_iz_ua = 10.0
capacity = 2.0
gm_ratio = 3.5
gm_ratio_mc = 3.0  # over mismatch, the least ratio of the points less mismatch_sigmas
mismatch_sigmas = 3.0
supply_ua = 150.0
delay_upper_ns = 1.5
delay_lower_ns = 3.0
reported = ["delay_upper", "delay_lower"]
weak = 0.97
bias_error = 0.05
offset = "null"
offset_mv = 1.0
null_range = 4.0
null_reach_mv = 12.1
wire_ff_per_um = 0.2
junction_ff = 2.0
ratios = [2, 3, 4]
mirror_inputs = [2]
windows = ["2", "9/4", "5/2"]
replica_scales = [1, 2, 3, 4, 6, 8]  # of the edge replicas and their sources, least first

[ota.lengths]
tail = [1.0, 4.0]
pair = [1.0]
pmirror = [1.0, 4.0]
nmirror = [1.0, 4.0]
pbias = [1.0, 4.0]
nbias = [1.0, 4.0]

# The conveyor and the port loop at the design's own targets; the tests judge stand-in predictions against them.
[conveyor]
ibias_ua = 10.0
c1_pf = 10.0
rx_ohm = 100.0
reported = ["rx", "lag", "alpha_error"]
lag_ns = 2.0
mirror_delay_ns = 0.3
peak = 1.3
alpha_error_pct = 1.0
alpha_sigma_pct = 0.9
supply_ua = 150.0
wire_ff_per_um = 0.2
junction_ff = 2.0

[conveyor.lengths]
ntail = 2.0
nout = 2.0
nwn = 4.0
ncas = 1.0
pair = 1.0
pload = 2.0
pcas = 1.0
pbias = 4.0

[conveyor.candidates]
pout_lengths = [3.0, 4.0]
pout_units = [4, 8]
branch_units = [2]
pair_units = [8, 16]
tail_units = [16]
rz_lengths = [2.0, 3.0, 4.0, 6.0]
mcc_units = [6, 8, 11, 14]

[loop]
r_el_kohm = 5.0
c_a_pf = 0.5
c_z_wire_ff = 50.0
phase_margin_deg = 45.0
margin_error_deg = 0.0
gain_margin_db = 6.0
pinch_pct = 1.5
change_pct = 25.0
pinch_plan = "report"
