* Capacitors over the two dummy columns of the wide placement table, in the same bands
xcbc49 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc50 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc51 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc52 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc53 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc54 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc55 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc56 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc57 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc58 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc59 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbc60 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the cascode gates to VDD under ripple, one per unit in three bands
xcbp33 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp34 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp35 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp36 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp37 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp38 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp39 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
xcbp40 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=14.6 l=2.33 $ holds the A1 line to VDD under ripple, one per unit in two bands
