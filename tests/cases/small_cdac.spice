* Small split array with known LSB-node parasitic (p = 0.5 unit) and coupling (c = 0.02 unit).
.subckt cdac topp lsbp bp lp topn lsbn bn ln vssa
xcmsbp topp bp cap_cmim w=10u l=10u
xcbridgep lsbp topp cap_cmim w=10u l=10u
xclsbp_0 lsbp lp cap_cmim w=10u l=10u
xclsbp_1 lsbp lp cap_cmim w=10u l=10u
xclsbp_2 lsbp lp cap_cmim w=10u l=10u
xclsbp_3 lsbp lp cap_cmim w=10u l=10u
xclsbp_4 lsbp lp cap_cmim w=10u l=10u
xclsbp_5 lsbp lp cap_cmim w=10u l=10u
xclsbp_6 lsbp lp cap_cmim w=10u l=10u
xclsbp_7 lsbp lp cap_cmim w=10u l=10u
xclsbp_8 lsbp lp cap_cmim w=10u l=10u
xclsbp_9 lsbp lp cap_cmim w=10u l=10u
xclsbp_10 lsbp lp cap_cmim w=10u l=10u
xclsbp_11 lsbp lp cap_cmim w=10u l=10u
xclsbp_12 lsbp lp cap_cmim w=10u l=10u
xclsbp_13 lsbp lp cap_cmim w=10u l=10u
xclsbp_14 lsbp lp cap_cmim w=10u l=10u
xclsbp_15 lsbp lp cap_cmim w=10u l=10u
xclsbp_16 lsbp lp cap_cmim w=10u l=10u
xclsbp_17 lsbp lp cap_cmim w=10u l=10u
xclsbp_18 lsbp lp cap_cmim w=10u l=10u
xclsbp_19 lsbp lp cap_cmim w=10u l=10u
xclsbp_20 lsbp lp cap_cmim w=10u l=10u
xclsbp_21 lsbp lp cap_cmim w=10u l=10u
xclsbp_22 lsbp lp cap_cmim w=10u l=10u
xclsbp_23 lsbp lp cap_cmim w=10u l=10u
xclsbp_24 lsbp lp cap_cmim w=10u l=10u
xclsbp_25 lsbp lp cap_cmim w=10u l=10u
xclsbp_26 lsbp lp cap_cmim w=10u l=10u
xclsbp_27 lsbp lp cap_cmim w=10u l=10u
xclsbp_28 lsbp lp cap_cmim w=10u l=10u
xclsbp_29 lsbp lp cap_cmim w=10u l=10u
xclsbp_30 lsbp lp cap_cmim w=10u l=10u
xclsbp_31 lsbp lp cap_cmim w=10u l=10u
xclsbp_32 lsbp lp cap_cmim w=10u l=10u
xclsbp_33 lsbp lp cap_cmim w=10u l=10u
xclsbp_34 lsbp lp cap_cmim w=10u l=10u
xclsbp_35 lsbp lp cap_cmim w=10u l=10u
xclsbp_36 lsbp lp cap_cmim w=10u l=10u
xclsbp_37 lsbp lp cap_cmim w=10u l=10u
xclsbp_38 lsbp lp cap_cmim w=10u l=10u
xclsbp_39 lsbp lp cap_cmim w=10u l=10u
xclsbp_40 lsbp lp cap_cmim w=10u l=10u
xclsbp_41 lsbp lp cap_cmim w=10u l=10u
xclsbp_42 lsbp lp cap_cmim w=10u l=10u
xclsbp_43 lsbp lp cap_cmim w=10u l=10u
xclsbp_44 lsbp lp cap_cmim w=10u l=10u
xclsbp_45 lsbp lp cap_cmim w=10u l=10u
xclsbp_46 lsbp lp cap_cmim w=10u l=10u
xclsbp_47 lsbp lp cap_cmim w=10u l=10u
xclsbp_48 lsbp lp cap_cmim w=10u l=10u
xclsbp_49 lsbp lp cap_cmim w=10u l=10u
xclsbp_50 lsbp lp cap_cmim w=10u l=10u
xclsbp_51 lsbp lp cap_cmim w=10u l=10u
xclsbp_52 lsbp lp cap_cmim w=10u l=10u
xclsbp_53 lsbp lp cap_cmim w=10u l=10u
xclsbp_54 lsbp lp cap_cmim w=10u l=10u
xclsbp_55 lsbp lp cap_cmim w=10u l=10u
xclsbp_56 lsbp lp cap_cmim w=10u l=10u
xclsbp_57 lsbp lp cap_cmim w=10u l=10u
xclsbp_58 lsbp lp cap_cmim w=10u l=10u
xclsbp_59 lsbp lp cap_cmim w=10u l=10u
xclsbp_60 lsbp lp cap_cmim w=10u l=10u
xclsbp_61 lsbp lp cap_cmim w=10u l=10u
xclsbp_62 lsbp lp cap_cmim w=10u l=10u
cparp lsbp vssa 75.8000f
ccouplep lsbp topp 3.0320f
xcmsbn topn bn cap_cmim w=10u l=10u
xcbridgen lsbn topn cap_cmim w=10u l=10u
xclsbn_0 lsbn ln cap_cmim w=10u l=10u
xclsbn_1 lsbn ln cap_cmim w=10u l=10u
xclsbn_2 lsbn ln cap_cmim w=10u l=10u
xclsbn_3 lsbn ln cap_cmim w=10u l=10u
xclsbn_4 lsbn ln cap_cmim w=10u l=10u
xclsbn_5 lsbn ln cap_cmim w=10u l=10u
xclsbn_6 lsbn ln cap_cmim w=10u l=10u
xclsbn_7 lsbn ln cap_cmim w=10u l=10u
xclsbn_8 lsbn ln cap_cmim w=10u l=10u
xclsbn_9 lsbn ln cap_cmim w=10u l=10u
xclsbn_10 lsbn ln cap_cmim w=10u l=10u
xclsbn_11 lsbn ln cap_cmim w=10u l=10u
xclsbn_12 lsbn ln cap_cmim w=10u l=10u
xclsbn_13 lsbn ln cap_cmim w=10u l=10u
xclsbn_14 lsbn ln cap_cmim w=10u l=10u
xclsbn_15 lsbn ln cap_cmim w=10u l=10u
xclsbn_16 lsbn ln cap_cmim w=10u l=10u
xclsbn_17 lsbn ln cap_cmim w=10u l=10u
xclsbn_18 lsbn ln cap_cmim w=10u l=10u
xclsbn_19 lsbn ln cap_cmim w=10u l=10u
xclsbn_20 lsbn ln cap_cmim w=10u l=10u
xclsbn_21 lsbn ln cap_cmim w=10u l=10u
xclsbn_22 lsbn ln cap_cmim w=10u l=10u
xclsbn_23 lsbn ln cap_cmim w=10u l=10u
xclsbn_24 lsbn ln cap_cmim w=10u l=10u
xclsbn_25 lsbn ln cap_cmim w=10u l=10u
xclsbn_26 lsbn ln cap_cmim w=10u l=10u
xclsbn_27 lsbn ln cap_cmim w=10u l=10u
xclsbn_28 lsbn ln cap_cmim w=10u l=10u
xclsbn_29 lsbn ln cap_cmim w=10u l=10u
xclsbn_30 lsbn ln cap_cmim w=10u l=10u
xclsbn_31 lsbn ln cap_cmim w=10u l=10u
xclsbn_32 lsbn ln cap_cmim w=10u l=10u
xclsbn_33 lsbn ln cap_cmim w=10u l=10u
xclsbn_34 lsbn ln cap_cmim w=10u l=10u
xclsbn_35 lsbn ln cap_cmim w=10u l=10u
xclsbn_36 lsbn ln cap_cmim w=10u l=10u
xclsbn_37 lsbn ln cap_cmim w=10u l=10u
xclsbn_38 lsbn ln cap_cmim w=10u l=10u
xclsbn_39 lsbn ln cap_cmim w=10u l=10u
xclsbn_40 lsbn ln cap_cmim w=10u l=10u
xclsbn_41 lsbn ln cap_cmim w=10u l=10u
xclsbn_42 lsbn ln cap_cmim w=10u l=10u
xclsbn_43 lsbn ln cap_cmim w=10u l=10u
xclsbn_44 lsbn ln cap_cmim w=10u l=10u
xclsbn_45 lsbn ln cap_cmim w=10u l=10u
xclsbn_46 lsbn ln cap_cmim w=10u l=10u
xclsbn_47 lsbn ln cap_cmim w=10u l=10u
xclsbn_48 lsbn ln cap_cmim w=10u l=10u
xclsbn_49 lsbn ln cap_cmim w=10u l=10u
xclsbn_50 lsbn ln cap_cmim w=10u l=10u
xclsbn_51 lsbn ln cap_cmim w=10u l=10u
xclsbn_52 lsbn ln cap_cmim w=10u l=10u
xclsbn_53 lsbn ln cap_cmim w=10u l=10u
xclsbn_54 lsbn ln cap_cmim w=10u l=10u
xclsbn_55 lsbn ln cap_cmim w=10u l=10u
xclsbn_56 lsbn ln cap_cmim w=10u l=10u
xclsbn_57 lsbn ln cap_cmim w=10u l=10u
xclsbn_58 lsbn ln cap_cmim w=10u l=10u
xclsbn_59 lsbn ln cap_cmim w=10u l=10u
xclsbn_60 lsbn ln cap_cmim w=10u l=10u
xclsbn_61 lsbn ln cap_cmim w=10u l=10u
xclsbn_62 lsbn ln cap_cmim w=10u l=10u
cparn lsbn vssa 75.8000f
ccouplen lsbn topn 3.0320f
.ends cdac
