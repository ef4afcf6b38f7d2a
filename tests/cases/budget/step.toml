# ----------------------------------------------------------------------
#  step.toml   step rule per kit, cell and input pin, a test input
# ----------------------------------------------------------------------
# Test input written by hand for tests/test_budget.py, in the form that the
# step study writes at commit 0123abc. Its values are made up and keep to
# the step rule.

[sg13g2_stdcell.sg13g2_inv_8.A]
steps_per_window = 800
options          = ""
single_error     = 0.0015
corners          = ["slow_1p08V_125C", "slow_1p08V_125C_eol10y"]
points           = 34
load_s           = 0.130

[[sg13g2_stdcell.sg13g2_inv_8.A.sweep]]
options          = ""
steps_per_window = 1600
single_error     = 0.0004
single_at        = "member 1 state 0 fall cell at 0.0186 ns, 2.4 pF"
difference_usage = 0.20
difference_at    = "member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.091 ps"
cpu_per_point_s  = 0.1600

[[sg13g2_stdcell.sg13g2_inv_8.A.sweep]]
options          = ""
steps_per_window = 800
single_error     = 0.0015
single_at        = "member 1 state 0 fall cell at 0.0186 ns, 0.864 pF"
difference_usage = 0.50
difference_at    = "member 1 state 0 fall transition at 2.507 ns, 0.312 pF, shift 4.956 ps"
cpu_per_point_s  = 0.1000

[[sg13g2_stdcell.sg13g2_inv_8.A.sweep]]
options          = ""
steps_per_window = 400
single_error     = 0.0030
single_at        = "member 0 state 0 fall transition at 2.507 ns, 0.001 pF"
difference_usage = 2.00
difference_at    = "member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.569 ps"
cpu_per_point_s  = 0.0600

[[sg13g2_stdcell.sg13g2_inv_8.A.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 1600
single_error     = 0.0003
single_at        = "member 1 state 0 fall cell at 0.0186 ns, 2.4 pF"
difference_usage = 0.15
difference_at    = "member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.091 ps"
cpu_per_point_s  = 0.2000

[[sg13g2_stdcell.sg13g2_inv_8.A.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 800
single_error     = 0.0010
single_at        = "member 1 state 0 fall cell at 0.0186 ns, 0.864 pF"
difference_usage = 0.40
difference_at    = "member 1 state 0 fall transition at 2.507 ns, 0.312 pF, shift 4.956 ps"
cpu_per_point_s  = 0.1300

[[sg13g2_stdcell.sg13g2_inv_8.A.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 400
single_error     = 0.0028
single_at        = "member 0 state 0 fall transition at 2.507 ns, 0.001 pF"
difference_usage = 0.90
difference_at    = "member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.569 ps"
cpu_per_point_s  = 0.0800

[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A]
steps_per_window = 400
options          = ""
single_error     = 0.0020
corners          = ["ss_100C_1v60", "ss_100C_1v60_eol10y"]
points           = 34
load_s           = 0.150

[[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.sweep]]
options          = ""
steps_per_window = 1600
single_error     = 0.0005
single_at        = "member 1 state 0 rise transition at 0.01 ns, 0.0005 pF"
difference_usage = 0.10
difference_at    = "member 1 state 0 rise transition at 5 ns, 0.008906 pF, shift 6.857 ps"
cpu_per_point_s  = 2.0000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.sweep]]
options          = ""
steps_per_window = 800
single_error     = 0.0010
single_at        = "member 0 state 0 rise cell at 0.01 ns, 0.1586 pF"
difference_usage = 0.30
difference_at    = "member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.972 ps"
cpu_per_point_s  = 1.2000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.sweep]]
options          = ""
steps_per_window = 400
single_error     = 0.0020
single_at        = "member 0 state 0 fall cell at 0.01 ns, 0.1586 pF"
difference_usage = 0.80
difference_at    = "member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.416 ps"
cpu_per_point_s  = 0.7000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.sweep]]
options          = ""
steps_per_window = 200
single_error     = inf
single_at        = ""
difference_usage = inf
difference_at    = ""
cpu_per_point_s  = 0.3800
failed           = "deck sky130_fd_sc_hd__clkinv_8 A step sweep 200 failed: doAnalyses: TRAN:  Timestep too small; time = 1e-11, timestep = 3.02809e-25: trouble with node \"v.xm1.vage_x18#branch\"; see build/cache/a4ed44ebf7e5/ngspice.log"

[[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 800
single_error     = 0.0008
single_at        = "member 0 state 0 rise cell at 0.01 ns, 0.1586 pF"
difference_usage = 0.20
difference_at    = "member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.972 ps"
cpu_per_point_s  = 1.5000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 400
single_error     = 0.0018
single_at        = "member 0 state 0 fall cell at 0.01 ns, 0.1586 pF"
difference_usage = 0.60
difference_at    = "member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.416 ps"
cpu_per_point_s  = 0.9000

[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N]
steps_per_window = 800
options          = "chgtol=1e-20 trtol=0.1"
single_error     = 0.0012
corners          = ["ss_100C_1v60", "ss_100C_1v60_eol10y"]
points           = 40
load_s           = 0.150

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = ""
steps_per_window = 3200
single_error     = 0.0010
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.40
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 4.0000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = ""
steps_per_window = 1600
single_error     = 0.0030
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 1.50
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 2.2000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = ""
steps_per_window = 800
single_error     = 0.0050
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 2.50
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 1.3000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = ""
steps_per_window = 400
single_error     = 0.0090
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 4.00
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 0.8000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 3200
single_error     = 0.0002
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.10
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 3.0000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 1600
single_error     = 0.0006
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.30
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 1.7000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 800
single_error     = 0.0012
single_at        = "member 1 state 0 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.60
difference_at    = "member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 1.0000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.A1_N.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 400
single_error     = 0.0040
single_at        = "member 1 state 0 fall cell at 0.01 ns, 0.0005 pF"
difference_usage = 1.80
difference_at    = "member 1 state 0 fall transition at 0.63 ns, 0.0005 pF, shift 0.324 ps"
cpu_per_point_s  = 0.6000

[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1]
steps_per_window = 400
options          = ""
single_error     = 0.0020
corners          = ["ss_100C_1v60", "ss_100C_1v60_eol10y"]
points           = 40
load_s           = 0.150

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1.sweep]]
options          = ""
steps_per_window = 1600
single_error     = 0.0004
single_at        = "member 1 state 1 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.10
difference_at    = "member 1 state 1 rise transition at 0.63 ns, 0.0005 pF, shift 0.512 ps"
cpu_per_point_s  = 1.6000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1.sweep]]
options          = ""
steps_per_window = 800
single_error     = 0.0009
single_at        = "member 1 state 1 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.30
difference_at    = "member 1 state 1 rise transition at 0.63 ns, 0.0005 pF, shift 0.512 ps"
cpu_per_point_s  = 0.9000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1.sweep]]
options          = ""
steps_per_window = 400
single_error     = 0.0020
single_at        = "member 1 state 1 fall cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.70
difference_at    = "member 1 state 1 fall transition at 0.63 ns, 0.0005 pF, shift 0.512 ps"
cpu_per_point_s  = 0.5000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1.sweep]]
options          = ""
steps_per_window = 200
single_error     = 0.0070
single_at        = "member 1 state 1 fall cell at 0.01 ns, 0.0005 pF"
difference_usage = 2.50
difference_at    = "member 1 state 1 fall transition at 0.63 ns, 0.0005 pF, shift 0.512 ps"
cpu_per_point_s  = 0.3000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 800
single_error     = 0.0007
single_at        = "member 1 state 1 rise cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.20
difference_at    = "member 1 state 1 rise transition at 0.63 ns, 0.0005 pF, shift 0.512 ps"
cpu_per_point_s  = 1.1000

[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1.sweep]]
options          = "chgtol=1e-20 trtol=0.1"
steps_per_window = 400
single_error     = 0.0016
single_at        = "member 1 state 1 fall cell at 0.01 ns, 0.0005 pF"
difference_usage = 0.50
difference_at    = "member 1 state 1 fall transition at 0.63 ns, 0.0005 pF, shift 0.512 ps"
cpu_per_point_s  = 0.6600
