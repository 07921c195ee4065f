* source_unequal.inc: a source network whose halves differ (RLn)
Rsp src_ep src_a 25
Rsn src_en src_b 25
Lp src_a src_c 50.62n
RLp src_c SP 14.55
Ln src_b src_d 50.62n
RLn src_d SN 12
Cm SP SN 236.5f
