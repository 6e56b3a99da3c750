* ladder_caps, typed out by cells/ladder_caps.py; edit the script, not this file
.subckt ladder_caps n1p n1n outp outn vss

xc_in_1 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_2 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_3 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_4 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_5 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_6 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_7 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_8 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_9 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_10 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_11 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_12 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_13 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_14 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_15 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_16 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_17 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_18 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_19 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_20 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_21 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_22 n1p n1n cap_cmim w=29.73u l=29.73u
xc_in_23 n1p n1n cap_cmim w=29.73u l=29.73u

xc_out_1 outp outn cap_cmim w=29.91u l=29.91u
xc_out_2 outp outn cap_cmim w=29.91u l=29.91u
xc_out_3 outp outn cap_cmim w=29.91u l=29.91u
xc_out_4 outp outn cap_cmim w=29.91u l=29.91u
xc_out_5 outp outn cap_cmim w=29.91u l=29.91u
xc_out_6 outp outn cap_cmim w=29.91u l=29.91u
xc_out_7 outp outn cap_cmim w=29.91u l=29.91u
xc_out_8 outp outn cap_cmim w=29.91u l=29.91u
xc_out_9 outp outn cap_cmim w=29.91u l=29.91u
xc_out_10 outp outn cap_cmim w=29.91u l=29.91u
xc_out_11 outp outn cap_cmim w=29.91u l=29.91u
xc_out_12 outp outn cap_cmim w=29.91u l=29.91u
xc_out_13 outp outn cap_cmim w=29.91u l=29.91u
xc_out_14 outp outn cap_cmim w=29.91u l=29.91u
xc_out_15 outp outn cap_cmim w=29.91u l=29.91u
xc_out_16 outp outn cap_cmim w=29.91u l=29.91u
xc_out_17 outp outn cap_cmim w=29.91u l=29.91u
xc_out_18 outp outn cap_cmim w=29.91u l=29.91u
xc_out_19 outp outn cap_cmim w=29.91u l=29.91u
xc_out_20 outp outn cap_cmim w=29.91u l=29.91u
xc_out_21 outp outn cap_cmim w=29.91u l=29.91u
xc_out_22 outp outn cap_cmim w=29.91u l=29.91u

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

xcg_in_p_1 n1p vss cap_cmim w=25.81u l=25.81u
xcg_in_p_2 n1p vss cap_cmim w=25.81u l=25.81u
xcg_in_p_3 n1p vss cap_cmim w=25.81u l=25.81u

xcg_in_n_1 n1n vss cap_cmim w=25.81u l=25.81u
xcg_in_n_2 n1n vss cap_cmim w=25.81u l=25.81u
xcg_in_n_3 n1n vss cap_cmim w=25.81u l=25.81u

xcg_out_p_1 outp vss cap_cmim w=25.81u l=25.81u
xcg_out_p_2 outp vss cap_cmim w=25.81u l=25.81u
xcg_out_p_3 outp vss cap_cmim w=25.81u l=25.81u

xcg_out_n_1 outn vss cap_cmim w=25.81u l=25.81u
xcg_out_n_2 outn vss cap_cmim w=25.81u l=25.81u
xcg_out_n_3 outn vss cap_cmim w=25.81u l=25.81u
.ends ladder_caps
