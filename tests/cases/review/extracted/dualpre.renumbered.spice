* dualpre, extracted by Magic (cut down: the npn13G2 and one resistor)
.subckt dualpre IN IND SOS SOD FBS FBD POS POD VRS VRD VBN VBP VCP VDD VSS
X161 FBS IN VSS rppd l=53.8u w=2u b=0
X663 xd_c IND VSS VSS npn13g2 nx=10
X664 xd_c IND VSS VSS npn13g2 nx=10
X665 xd_c IND VSS VSS npn13g2 nx=10
X666 xd_c IND VSS VSS npn13g2 nx=10
X667 xd_c IND VSS VSS npn13g2 nx=10
X668 xd_c IND VSS VSS npn13g2 nx=10
X669 xd_c IND VSS VSS npn13g2 nx=10
X670 xd_c IND VSS VSS npn13g2 nx=10
X671 xs_c IN VSS VSS npn13g2 nx=10
X672 xs_c IN VSS VSS npn13g2 nx=10
X673 xs_c IN VSS VSS npn13g2 nx=10
X674 xs_c IN VSS VSS npn13g2 nx=10
X675 xs_c IN VSS VSS npn13g2 nx=10
X676 xs_c IN VSS VSS npn13g2 nx=10
X677 xs_c IN VSS VSS npn13g2 nx=10
X678 xs_c IN VSS VSS npn13g2 nx=10
.ends dualpre
