* source_lossless.inc: an L-match with lossless inductors, 20 nH a side, 1.2 pF across the pins
Bemf src_ep src_en V = 0.3 * sin(6.283185307179586*915e6*time)
Rsp src_ep src_a 25
Rsn src_en src_b 25
Lp src_a src_c 20n
RLp src_c SP 0
Ln src_b src_d 20n
RLn src_d SN 0
Cm SN SP 1.2p
Rcmp src_ep 0 2G
Rcmn src_en 0 2G
Vsp SP RFP 0
Vsn SN RFN 0
