* integ1, extracted by Magic, folded
* only the capacitors between the nets that the coupling limits read
.subckt integ1 VDD VSS IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2
Cw10 BOTN SUMN 7.548e-17
Cw11 BOTN SUMP 5.635e-17
Cw12 BOTN TOPN 3.3075e-16
Cw13 BOTN TOPP 5.5e-17
Cw29 BOTP SUMP 1.466e-17
Cw30 BOTP TOPP 2.5838e-16
Cw66 DN cmc 1.4953e-16
Cw69 DN ftbp 5.50704e-15
Cw70 DN ftrap 2.0218e-16
Cw119 DNB cmc 6.388e-17
Cw122 DNB ftap 1.094e-17
Cw123 DNB ftbp 7.648e-17
Cw124 DNB ftrap 6.035e-17
Cw166 DP cmc 2.1e-18
Cw169 DP ftbp 5.04e-18
Cw170 DP ftrbp 6.569e-17
Cw202 DPB cmc 5.642e-17
Cw207 DPB ftbp 5.931e-17
Cw208 DPB ftrap 6.067e-17
Cw459 HOLD cmc 1.10258e-15
Cw465 HOLD ftbn 5.352e-17
Cw466 HOLD ftran 7.791e-17
Cw467 HOLD ftrap 8.435e-17
Cw468 HOLD ftrbn 1.21056e-15
Cw469 HOLD ftrbp 1.0696e-16
Cw526 HOLDB cmc 4.9437e-16
Cw527 HOLDB ctan 3.24985e-15
Cw528 HOLDB ctap 6.108e-17
Cw529 HOLDB ctbn 2.02855e-15
Cw530 HOLDB ctbp 1.03859e-15
Cw536 HOLDB ftan 1.31745e-15
Cw537 HOLDB ftap 9.2229e-16
Cw538 HOLDB ftbn 5.27e-18
Cw539 HOLDB ftran 7.3066e-16
Cw540 HOLDB ftrap 6.8246e-16
Cw541 HOLDB ftrbn 2.614e-16
Cw542 HOLDB ftrbp 1.2523e-16
Cw637 OUTN SUMN 1.07971e-15
Cw638 OUTN TOPN 1.0475e-16
Cw675 OUTP SUMP 1.07736e-15
Cw676 OUTP TOPP 1.0344e-16
Cw726 P1 cmc 2.2094e-16
Cw727 P1 ctan 3.3283e-16
Cw728 P1 ctap 8.5542e-16
Cw729 P1 ctbn 9.616e-17
Cw730 P1 ctbp 7.0156e-16
Cw739 P1 ftan 4.81355e-15
Cw740 P1 ftap 7.8544e-16
Cw741 P1 ftbn 1.2064e-16
Cw742 P1 ftbp 1.8226e-16
Cw743 P1 ftran 2.6155e-16
Cw744 P1 ftrap 2.5576e-16
Cw745 P1 ftrbn 2.823e-17
Cw746 P1 ftrbp 2.823e-17
Cw803 P1B cmc 3.6154e-16
Cw804 P1B ctan 6.6761e-16
Cw805 P1B ctap 6.8801e-16
Cw806 P1B ctbn 4.16287e-15
Cw807 P1B ctbp 3.0804e-16
Cw816 P1B ftan 2.28161e-15
Cw817 P1B ftap 8.4995e-16
Cw818 P1B ftbn 7.996e-17
Cw819 P1B ftbp 1.403e-16
Cw820 P1B ftran 4.385e-17
Cw821 P1B ftrap 4.387e-17
Cw822 P1B ftrbn 2.852e-17
Cw823 P1B ftrbp 2.852e-17
Cw863 P1D cmc 5.4738e-16
Cw864 P1D ctbp 4.595e-16
Cw869 P1D ftap 4.89e-17
Cw870 P1D ftbp 6.695e-17
Cw911 P1DB cmc 7.14e-17
Cw912 P1DB ctbp 8.7385e-16
Cw915 P1DB ftap 5.766e-17
Cw916 P1DB ftbp 6.695e-17
Cw952 P2 cmc 2.4051e-16
Cw953 P2 ctan 1.2953e-16
Cw954 P2 ctap 4.2621e-16
Cw955 P2 ctbn 9.8539e-16
Cw956 P2 ctbp 2.05979e-15
Cw964 P2 ftan 3.7722e-16
Cw965 P2 ftap 5.0674e-16
Cw966 P2 ftbn 7.464e-17
Cw967 P2 ftbp 2.0644e-16
Cw968 P2 ftran 2.279e-17
Cw969 P2 ftrap 2.279e-17
Cw992 P2B cmc 5.0308e-16
Cw993 P2B ctan 1.0024e-16
Cw994 P2B ctap 5.3304e-16
Cw995 P2B ctbn 6.6764e-16
Cw996 P2B ctbp 8.1433e-16
Cw1005 P2B ftan 1.2447e-16
Cw1006 P2B ftap 5.513e-16
Cw1007 P2B ftbn 2.0284e-16
Cw1008 P2B ftbp 9.755e-17
Cw1009 P2B ftran 3.277e-17
Cw1010 P2B ftrap 3.277e-17
.ends integ1
