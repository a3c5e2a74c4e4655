* dualpre, extracted by Magic (cut down: the npn13G2 and one resistor)
.subckt dualpre IN IND SOS SOD FBS FBD POS POD VRS VRD VBN VBP VCP VDD VSS
X161 FBS IN VSS rppd l=53.8u w=2u b=0
X663 xs_c IN VSS VSS npn13g2 nx=10
X664 xs_c IN VSS VSS npn13g2 nx=10
X665 xs_c IN VSS VSS npn13g2 nx=10
X666 xs_c IN VSS VSS npn13g2 nx=10
X667 xs_c IN VSS VSS npn13g2 nx=10
X668 xs_c IN VSS VSS npn13g2 nx=10
X669 xs_c IN VSS VSS npn13g2 nx=10
X670 xs_c IN VSS VSS npn13g2 nx=10
X671 xd_c IND VSS VSS npn13g2 nx=10
X672 xd_c IND VSS VSS npn13g2 nx=10
X673 xd_c IND VSS VSS npn13g2 nx=10
X674 xd_c IND VSS VSS npn13g2 nx=10
X675 xd_c IND VSS VSS npn13g2 nx=10
X676 xd_c IND VSS VSS npn13g2 nx=10
X677 xd_c IND VSS VSS npn13g2 nx=10
X678 xd_c IND VSS VSS npn13g2 nx=10
.ends dualpre
