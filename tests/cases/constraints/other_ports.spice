* dfrbp_1 with no Q_N and no reset, whose ports the constraint decks do not accept
.subckt dfrbp_1 D CLK Q VDD VSS VREF
XN1 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends dfrbp_1
