* ladder_caps, typed out by cells/ladder_caps.py; edit the script, not this file
.subckt ladder_caps n1p n1n outp outn vss

xc_in_a1 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a2 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a3 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a4 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a5 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a6 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a7 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a8 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a9 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a10 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a11 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_a12 n1p n1n cap_cmim w=29.10u l=29.10u
xc_in_b1 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b2 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b3 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b4 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b5 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b6 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b7 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b8 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b9 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b10 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b11 n1n n1p cap_cmim w=29.10u l=29.10u
xc_in_b12 n1n n1p cap_cmim w=29.10u l=29.10u

xc_out_a1 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a2 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a3 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a4 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a5 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a6 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a7 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a8 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a9 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a10 outp outn cap_cmim w=29.91u l=29.91u
xc_out_a11 outp outn cap_cmim w=29.91u l=29.91u
xc_out_b1 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b2 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b3 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b4 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b5 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b6 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b7 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b8 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b9 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b10 outn outp cap_cmim w=29.91u l=29.91u
xc_out_b11 outn outp cap_cmim w=29.91u l=29.91u

xc2_p_1 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_2 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_3 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_4 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_5 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_6 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_7 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_8 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_9 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_10 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_11 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_12 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_13 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_14 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_15 n1p outp cap_cmim w=29.80u l=29.80u
xc2_p_16 n1p outp cap_cmim w=29.80u l=29.80u

xc2_n_1 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_2 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_3 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_4 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_5 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_6 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_7 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_8 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_9 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_10 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_11 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_12 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_13 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_14 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_15 n1n outn cap_cmim w=29.80u l=29.80u
xc2_n_16 n1n outn cap_cmim w=29.80u l=29.80u

xcg_in_p_1 n1p vss cap_cmim w=25.13u l=25.13u
xcg_in_p_2 n1p vss cap_cmim w=25.13u l=25.13u
xcg_in_p_3 n1p vss cap_cmim w=25.13u l=25.13u

xcg_in_n_1 n1n vss cap_cmim w=25.13u l=25.13u
xcg_in_n_2 n1n vss cap_cmim w=25.13u l=25.13u
xcg_in_n_3 n1n vss cap_cmim w=25.13u l=25.13u

xcg_out_p_1 outp vss cap_cmim w=24.25u l=24.25u
xcg_out_p_2 outp vss cap_cmim w=24.25u l=24.25u
xcg_out_p_3 outp vss cap_cmim w=24.25u l=24.25u

xcg_out_n_1 outn vss cap_cmim w=24.25u l=24.25u
xcg_out_n_2 outn vss cap_cmim w=24.25u l=24.25u
xcg_out_n_3 outn vss cap_cmim w=24.25u l=24.25u

* estimated bottom-plate capacitance of every unit, until the ladder is drawn and extracted
cbp_c_in_a1 n1n vss 13f
cbp_c_in_a2 n1n vss 13f
cbp_c_in_a3 n1n vss 13f
cbp_c_in_a4 n1n vss 13f
cbp_c_in_a5 n1n vss 13f
cbp_c_in_a6 n1n vss 13f
cbp_c_in_a7 n1n vss 13f
cbp_c_in_a8 n1n vss 13f
cbp_c_in_a9 n1n vss 13f
cbp_c_in_a10 n1n vss 13f
cbp_c_in_a11 n1n vss 13f
cbp_c_in_a12 n1n vss 13f
cbp_c_in_b1 n1p vss 13f
cbp_c_in_b2 n1p vss 13f
cbp_c_in_b3 n1p vss 13f
cbp_c_in_b4 n1p vss 13f
cbp_c_in_b5 n1p vss 13f
cbp_c_in_b6 n1p vss 13f
cbp_c_in_b7 n1p vss 13f
cbp_c_in_b8 n1p vss 13f
cbp_c_in_b9 n1p vss 13f
cbp_c_in_b10 n1p vss 13f
cbp_c_in_b11 n1p vss 13f
cbp_c_in_b12 n1p vss 13f
cbp_c_out_a1 outn vss 13f
cbp_c_out_a2 outn vss 13f
cbp_c_out_a3 outn vss 13f
cbp_c_out_a4 outn vss 13f
cbp_c_out_a5 outn vss 13f
cbp_c_out_a6 outn vss 13f
cbp_c_out_a7 outn vss 13f
cbp_c_out_a8 outn vss 13f
cbp_c_out_a9 outn vss 13f
cbp_c_out_a10 outn vss 13f
cbp_c_out_a11 outn vss 13f
cbp_c_out_b1 outp vss 13f
cbp_c_out_b2 outp vss 13f
cbp_c_out_b3 outp vss 13f
cbp_c_out_b4 outp vss 13f
cbp_c_out_b5 outp vss 13f
cbp_c_out_b6 outp vss 13f
cbp_c_out_b7 outp vss 13f
cbp_c_out_b8 outp vss 13f
cbp_c_out_b9 outp vss 13f
cbp_c_out_b10 outp vss 13f
cbp_c_out_b11 outp vss 13f
cbp_c2_p_1 outp vss 13f
cbp_c2_p_2 outp vss 13f
cbp_c2_p_3 outp vss 13f
cbp_c2_p_4 outp vss 13f
cbp_c2_p_5 outp vss 13f
cbp_c2_p_6 outp vss 13f
cbp_c2_p_7 outp vss 13f
cbp_c2_p_8 outp vss 13f
cbp_c2_p_9 outp vss 13f
cbp_c2_p_10 outp vss 13f
cbp_c2_p_11 outp vss 13f
cbp_c2_p_12 outp vss 13f
cbp_c2_p_13 outp vss 13f
cbp_c2_p_14 outp vss 13f
cbp_c2_p_15 outp vss 13f
cbp_c2_p_16 outp vss 13f
cbp_c2_n_1 outn vss 13f
cbp_c2_n_2 outn vss 13f
cbp_c2_n_3 outn vss 13f
cbp_c2_n_4 outn vss 13f
cbp_c2_n_5 outn vss 13f
cbp_c2_n_6 outn vss 13f
cbp_c2_n_7 outn vss 13f
cbp_c2_n_8 outn vss 13f
cbp_c2_n_9 outn vss 13f
cbp_c2_n_10 outn vss 13f
cbp_c2_n_11 outn vss 13f
cbp_c2_n_12 outn vss 13f
cbp_c2_n_13 outn vss 13f
cbp_c2_n_14 outn vss 13f
cbp_c2_n_15 outn vss 13f
cbp_c2_n_16 outn vss 13f
.ends ladder_caps
