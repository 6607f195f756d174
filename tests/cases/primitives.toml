# Primitive test structures: three or more parameter sets per primitive.
# `cdl` is the hand-written schematic each layout must match in the kit LVS.
# Tap ties beside a MOS are 0.30 wide (Cnt.a + 2 Cnt.c) and as tall as the finger,
# but never below 0.635 (pSD.k area of the ptap implant): A and P below follow.

[[case]]
id = "nlv_min"
kind = "mos"
type = "nmos"
w = 0.47
l = 0.13
nf = 1
cdl = """
.SUBCKT nlv_min G S D B
M0 D G S sub! sg13_lv_nmos W=0.47u L=0.13u
R0 B sub! ptap1 A=0.1905p P=1.87u
.ENDS
"""

[[case]]
id = "nlv_2f"
kind = "mos"
type = "nmos"
w = 1.0
l = 0.13
nf = 2
cdl = """
.SUBCKT nlv_2f G S D B
M0 D G S sub! sg13_lv_nmos W=2u L=0.13u ng=2
R0 B sub! ptap1 A=0.3p P=2.6u
.ENDS
"""

[[case]]
id = "nlv_20f"
kind = "mos"
type = "nmos"
w = 5.0
l = 0.13
nf = 20
cdl = """
.SUBCKT nlv_20f G S D B
M0 D G S sub! sg13_lv_nmos W=100u L=0.13u ng=20
R0 B sub! ptap1 A=1.5p P=10.6u
.ENDS
"""

[[case]]
id = "plv_min"
kind = "mos"
type = "pmos"
w = 0.47
l = 0.13
nf = 1
cdl = """
.SUBCKT plv_min G S D B
M0 D G S nw sg13_lv_pmos W=0.47u L=0.13u
R0 B nw ntap1 A=0.1905p P=1.87u
.ENDS
"""

[[case]]
id = "plv_4f"
kind = "mos"
type = "pmos"
w = 2.0
l = 0.13
nf = 4
cdl = """
.SUBCKT plv_4f G S D B
M0 D G S nw sg13_lv_pmos W=8u L=0.13u ng=4
R0 B nw ntap1 A=0.6p P=4.6u
.ENDS
"""

[[case]]
id = "plv_16f"
kind = "mos"
type = "pmos"
w = 5.0
l = 0.5
nf = 16
cdl = """
.SUBCKT plv_16f G S D B
M0 D G S nw sg13_lv_pmos W=80u L=0.5u ng=16
R0 B nw ntap1 A=1.5p P=10.6u
.ENDS
"""

[[case]]
id = "nhv_min"
kind = "mos"
type = "nmos"
hv = true
w = 0.47
l = 0.45
nf = 1
cdl = """
.SUBCKT nhv_min G S D B
M0 D G S sub! sg13_hv_nmos W=0.47u L=0.45u
R0 B sub! ptap1 A=0.1905p P=1.87u
.ENDS
"""

[[case]]
id = "nhv_4f"
kind = "mos"
type = "nmos"
hv = true
w = 2.0
l = 0.45
nf = 4
cdl = """
.SUBCKT nhv_4f G S D B
M0 D G S sub! sg13_hv_nmos W=8u L=0.45u ng=4
R0 B sub! ptap1 A=0.6p P=4.6u
.ENDS
"""

[[case]]
id = "nhv_16f"
kind = "mos"
type = "nmos"
hv = true
w = 5.0
l = 1.0
nf = 16
cdl = """
.SUBCKT nhv_16f G S D B
M0 D G S sub! sg13_hv_nmos W=80u L=1u ng=16
R0 B sub! ptap1 A=1.5p P=10.6u
.ENDS
"""

[[case]]
id = "phv_min"
kind = "mos"
type = "pmos"
hv = true
w = 0.47
l = 0.4
nf = 1
cdl = """
.SUBCKT phv_min G S D B
M0 D G S nw sg13_hv_pmos W=0.47u L=0.4u
R0 B nw ntap1 A=0.1905p P=1.87u
.ENDS
"""

[[case]]
id = "phv_4f"
kind = "mos"
type = "pmos"
hv = true
w = 2.0
l = 0.4
nf = 4
cdl = """
.SUBCKT phv_4f G S D B
M0 D G S nw sg13_hv_pmos W=8u L=0.4u ng=4
R0 B nw ntap1 A=0.6p P=4.6u
.ENDS
"""

[[case]]
id = "phv_16f"
kind = "mos"
type = "pmos"
hv = true
w = 5.0
l = 0.6
nf = 16
cdl = """
.SUBCKT phv_16f G S D B
M0 D G S nw sg13_hv_pmos W=80u L=0.6u ng=16
R0 B nw ntap1 A=1.5p P=10.6u
.ENDS
"""

[[case]]
id = "cmim_min"
kind = "cmim"
w = 2.4
l = 2.4
cdl = """
.SUBCKT cmim_min PLUS MINUS
C0 PLUS MINUS cap_cmim w=2.4u l=2.4u
.ENDS
"""

[[case]]
id = "cmim_20"
kind = "cmim"
w = 20.0
l = 20.0
cdl = """
.SUBCKT cmim_20 PLUS MINUS
C0 PLUS MINUS cap_cmim w=20u l=20u
.ENDS
"""

[[case]]
id = "cmim_arr3"
kind = "cmim"
w = 10.0
l = 10.0
nx = 3
cdl = """
.SUBCKT cmim_arr3 PLUS MINUS
C0 PLUS MINUS cap_cmim w=10u l=10u
C1 PLUS MINUS cap_cmim w=10u l=10u
C2 PLUS MINUS cap_cmim w=10u l=10u
.ENDS
"""

[[case]]
id = "rppd_min"
kind = "res"
type = "rppd"
w = 0.5
l = 0.5
cdl = """
.SUBCKT rppd_min A B
R0 A B sub! rppd w=0.5u l=0.5u
.ENDS
"""

[[case]]
id = "rppd_10"
kind = "res"
type = "rppd"
w = 1.0
l = 10.0
cdl = """
.SUBCKT rppd_10 A B
R0 A B sub! rppd w=1u l=10u
.ENDS
"""

[[case]]
id = "rppd_serp"
kind = "res"
type = "rppd"
w = 0.5
l = 5.0
n = 5
stack = true
cdl = """
.SUBCKT rppd_serp A B
R0 A n1 sub! rppd w=0.5u l=5u
R1 n1 n2 sub! rppd w=0.5u l=5u
R2 n2 n3 sub! rppd w=0.5u l=5u
R3 n3 n4 sub! rppd w=0.5u l=5u
R4 n4 B sub! rppd w=0.5u l=5u
.ENDS
"""

[[case]]
id = "rsil_min"
kind = "res"
type = "rsil"
w = 0.5
l = 0.5
cdl = """
.SUBCKT rsil_min A B
R0 A B sub! rsil w=0.5u l=0.5u
.ENDS
"""

[[case]]
id = "rsil_20"
kind = "res"
type = "rsil"
w = 1.0
l = 20.0
cdl = """
.SUBCKT rsil_20 A B
R0 A B sub! rsil w=1u l=20u
.ENDS
"""

[[case]]
id = "rsil_serp"
kind = "res"
type = "rsil"
w = 0.5
l = 5.0
n = 3
cdl = """
.SUBCKT rsil_serp A B
R0 A n1 sub! rsil w=0.5u l=5u
R1 n1 n2 sub! rsil w=0.5u l=5u
R2 n2 B sub! rsil w=0.5u l=5u
.ENDS
"""

[[case]]
id = "rhigh_min"
kind = "res"
type = "rhigh"
w = 0.5
l = 0.5
cdl = """
.SUBCKT rhigh_min A B
R0 A B sub! rhigh w=0.5u l=0.5u
.ENDS
"""

[[case]]
id = "rhigh_10"
kind = "res"
type = "rhigh"
w = 1.0
l = 10.0
cdl = """
.SUBCKT rhigh_10 A B
R0 A B sub! rhigh w=1u l=10u
.ENDS
"""

[[case]]
id = "rhigh_serp"
kind = "res"
type = "rhigh"
w = 0.5
l = 4.0
n = 5
cdl = """
.SUBCKT rhigh_serp A B
R0 A n1 sub! rhigh w=0.5u l=4u
R1 n1 n2 sub! rhigh w=0.5u l=4u
R2 n2 n3 sub! rhigh w=0.5u l=4u
R3 n3 n4 sub! rhigh w=0.5u l=4u
R4 n4 B sub! rhigh w=0.5u l=4u
.ENDS
"""

[[case]]
id = "ring_2"
kind = "ring"
sites = 2

[[case]]
id = "ring_80"
kind = "ring"
sites = 80

[[case]]
id = "guard_p"
kind = "guard"
type = "p"
w = 4.0
l = 4.0
width = 0.5
cdl = """
.SUBCKT guard_p G
R0 G sub! ptap1 A=9p P=36u
.ENDS
"""

[[case]]
id = "guard_n"
kind = "guard"
type = "n"
w = 6.0
l = 3.0
width = 0.4
cdl = """
.SUBCKT guard_n G
R0 G well ntap1 A=7.84p P=39.2u
.ENDS
"""

[[case]]
id = "guard_n_hv"
kind = "guard"
type = "n"
hv = true
w = 10.0
l = 10.0
width = 1.0
cdl = """
.SUBCKT guard_n_hv G
R0 G well ntap1 A=44p P=88u
.ENDS
"""
