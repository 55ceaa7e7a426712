* written by hand for tests/test_merge_fingers.py: three fingers of one device, the second mirrored
.subckt mirrored_fingers A B G VSS
X1 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u
X2 B G A VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=0.5u
X3 A G B VSS sg13_hv_nmos ad=7p pd=16u as=11p ps=20u w=1u l=0.5u
C0 A VSS 1f
.ends
