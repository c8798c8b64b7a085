* integ1: first integrator of the 2-1-1 cascade, rendered by gaintk from {{ source }}
{{ cells }}

* booster of a PMOS cascode: holds the cascode's source at REF, folded into a cascoded NMOS mirror
.subckt integ1_bstp OUT IN REF VDD VSS NB PB PC NC EN
XPAIR DA DB IN REF T VSS integ1_bstp_pair
XTAIL T NB TS VSS sky130_fd_pr__{{ d.tail.dev }} w={{ d.tail.w }} l={{ d.tail.l }} m={{ d.boost_p.tail_fingers }} mult={{ d.boost_p.tail_fingers }}
XTEN TS VSS EN VSS integ1_sw_bst
XSRC DA DB PB VDD VDD integ1_bstp_src
XCA OUT PC DA VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.boost_p.cas_fingers }} mult={{ d.boost_p.cas_fingers }}
XCB X PC DB VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.boost_p.cas_fingers }} mult={{ d.boost_p.cas_fingers }}
XNA OUT NC MA VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.boost_p.ncas_fingers }} mult={{ d.boost_p.ncas_fingers }}
XNB X NC MB VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.boost_p.ncas_fingers }} mult={{ d.boost_p.ncas_fingers }}
XMIR MB MA X MS VSS integ1_bstp_mirror
XMEN MS VSS EN VSS integ1_sw_bst
XOFF VDD OUT EN VDD integ1_sw_enp
.ends integ1_bstp

* booster of an NMOS cascode: holds the cascode's source at REF, folded into a cascoded PMOS mirror
.subckt integ1_bstn OUT IN REF VDD VSS NB PB PC NC ENB
XPAIR DA DB IN REF T VDD integ1_bstn_pair
XTAIL T PB TS VDD sky130_fd_pr__{{ d.src.dev }} w={{ d.src.w }} l={{ d.src.l }} m={{ d.boost_n.tail_fingers }} mult={{ d.boost_n.tail_fingers }}
XTEN TS VDD ENB VDD integ1_sw_bstp
XSINK DA DB NB VSS VSS integ1_bstn_sink
XCA OUT NC DA VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.boost_n.ncas_fingers }} mult={{ d.boost_n.ncas_fingers }}
XCB X NC DB VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.boost_n.ncas_fingers }} mult={{ d.boost_n.ncas_fingers }}
XPA OUT PC MA VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.boost_n.pcas_fingers }} mult={{ d.boost_n.pcas_fingers }}
XPB X PC MB VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.boost_n.pcas_fingers }} mult={{ d.boost_n.pcas_fingers }}
XMIR MB MA X MS VDD integ1_bstn_mirror
XMEN MS VDD ENB VDD integ1_sw_bstp
XOFF OUT VSS ENB VSS integ1_sw_en
.ends integ1_bstn

.subckt integ1 {{ ports }}

* input pair and tail
XPAIR FOLDP FOLDN SUMP SUMN TAIL VSS integ1_pair
XTAIL IBIAS TAIL IBIAS VSS VSS integ1_tail

* folded cascode
XSRC FOLDP FOLDN VBP1 VDD VDD integ1_src
XCP1 OUTP GCP1 FOLDP VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.pcas.fingers }} mult={{ d.pcas.fingers }}
XCP2 OUTN GCP2 FOLDN VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.pcas.fingers }} mult={{ d.pcas.fingers }}
XCN1 OUTP GCN1 SINKP VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.ncas.fingers }} mult={{ d.ncas.fingers }}
XCN2 OUTN GCN2 SINKN VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.ncas.fingers }} mult={{ d.ncas.fingers }}
XSINK SINKP SINKN CMC VSS VSS integ1_sink

* gain boosters, each holding its cascode's source at a replica's level: PR under the PMOS
* sources' replica, R4 over the sink's replica
* The two references are bypassed, because the boosters' input pairs kick them in common and the
* four loops then ring together.
XDPR VSS PR VSS VSS sky130_fd_pr__nfet_01v8 w={{ d.bias.decap_w }} l={{ d.bias.decap_l }} m={{ d.bias.decap_fingers }} mult={{ d.bias.decap_fingers }}
XDR4 VDD R4 VDD VDD sky130_fd_pr__pfet_01v8 w={{ d.bias.decap_w }} l={{ d.bias.decap_l }} m={{ d.bias.decap_fingers }} mult={{ d.bias.decap_fingers }}
XBP1B GCP1 FOLDP PR VDD VSS IBIAS VBP1 VBP2 VBN2 EN integ1_bstp
XBP2B GCP2 FOLDN PR VDD VSS IBIAS VBP1 VBP2 VBN2 EN integ1_bstp
XBN1B GCN1 SINKP R4 VDD VSS IBIAS VBP1 VBP2 VBN2 ENB integ1_bstn
XBN2B GCN2 SINKN R4 VDD VSS IBIAS VBP1 VBP2 VBN2 ENB integ1_bstn

* bias from IBIAS; the PMOS sources' reference sits under a replica of their cascode
XBN1 BN1 IBIAS VSS VSS sky130_fd_pr__{{ d.tail.dev }} w={{ d.tail.w }} l={{ d.tail.l }} m={{ d.bias.branch_fingers }} mult={{ d.bias.branch_fingers }}
XBN2 BN2 IBIAS VSS VSS sky130_fd_pr__{{ d.tail.dev }} w={{ d.tail.w }} l={{ d.tail.l }} m={{ d.bias.branch_fingers }} mult={{ d.bias.branch_fingers }}
XBP1 PR VBP1 VDD VDD sky130_fd_pr__{{ d.src.dev }} w={{ d.src.w }} l={{ d.src.l }} m={{ d.bias.src_fingers }} mult={{ d.bias.src_fingers }}
XBP1C VBP1 VBP2 PR VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.pcas.w }} l={{ d.pcas.l }} m={{ d.bias.pcas_replica_fingers }} mult={{ d.bias.pcas_replica_fingers }}
XBP2 VBP2 VBP2 VDD VDD sky130_fd_pr__{{ d.pcas.dev }} w={{ d.bias.pcas_w }} l={{ d.pcas.l }} m={{ d.bias.pcas_fingers }} mult={{ d.bias.pcas_fingers }}
XBP3 BP3 VBP1 VDD VDD sky130_fd_pr__{{ d.src.dev }} w={{ d.src.w }} l={{ d.src.l }} m={{ d.bias.src_fingers }} mult={{ d.bias.src_fingers }}
XBN3 VBN2 VBN2 VSS VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.bias.ncas_w }} l={{ d.ncas.l }} m={{ d.bias.ncas_fingers }} mult={{ d.bias.ncas_fingers }}

* common-mode reference: a replica of one sink under its cascode carries a scaled sink current
XBP4 BP4 VBP1 VDD VDD sky130_fd_pr__{{ d.src.dev }} w={{ d.src.w }} l={{ d.src.l }} m={{ d.bias.replica_src_fingers }} mult={{ d.bias.replica_src_fingers }}
XENP4 BP4 VCMR ENB VDD integ1_sw_enp
XR4C VCMR VBN2 R4 VSS sky130_fd_pr__{{ d.ncas.dev }} w={{ d.ncas.w }} l={{ d.ncas.l }} m={{ d.bias.ncas_replica_fingers }} mult={{ d.bias.ncas_replica_fingers }}
XR4 R4 VCMR VSS VSS sky130_fd_pr__{{ d.sink.dev }} w={{ d.sink.w }} l={{ d.sink.l }} m={{ d.bias.sink_replica_fingers }} mult={{ d.bias.sink_replica_fingers }}

* bias branches cut in power-down at their drains, where a switch's drop costs no current
XENN1 BN1 VBP1 EN VSS integ1_sw_en
XENN2 BN2 VBP2 EN VSS integ1_sw_en
XENP3 BP3 VBN2 ENB VDD integ1_sw_enp

* switched-capacitor common-mode feedback, refreshed in both phases
XCC1 CMC OUTP sky130_fd_pr__{{ d.cmfb.dev }} w={{ d.cmfb.cc_side }} l={{ d.cmfb.cc_side }}
XCC2 CMC OUTN sky130_fd_pr__{{ d.cmfb.dev }} w={{ d.cmfb.cc_side }} l={{ d.cmfb.cc_side }}
{% for bank, charge, refresh in (("A", "P1", "P2"), ("B", "P2", "P1")) %}
{% for side in ("P", "N") %}
XCS{{ bank }}{{ side }} CT{{ bank }}{{ side }} CB{{ bank }}{{ side }} sky130_fd_pr__{{ d.cmfb.dev }} w={{ d.cmfb.cs_side }} l={{ d.cmfb.cs_side }}
XS{{ bank }}{{ side }}1 VCMR CT{{ bank }}{{ side }} {{ charge }} {{ charge }}B VSS VDD integ1_sw_cm
XS{{ bank }}{{ side }}2 VCM CB{{ bank }}{{ side }} {{ charge }} {{ charge }}B VSS VDD integ1_sw_cm
XS{{ bank }}{{ side }}3 CMC CT{{ bank }}{{ side }} {{ refresh }} {{ refresh }}B VSS VDD integ1_sw_cm
XS{{ bank }}{{ side }}4 OUT{{ side }} CB{{ bank }}{{ side }} {{ refresh }} {{ refresh }}B VSS VDD integ1_sw_cm
{% endfor %}
{% endfor %}

* a larger bank, joined to the loop only while HOLD is high, settles the common mode at wake-up
* and leaves the outputs unloaded once the integrator runs
* Its switches to CMC are of the least width, because the channel charge that they leave on CMC
* when HOLD falls moves the output common mode, and only the small bank then brings it back
* (about 15 mV with 1 um switches). Those to the outputs are 4 um wide, because the integrator
* already steps while HOLD is high, and at ss, 1.71 V and -40 C an output above the common mode
* leaves a 1 um NMOS switch little overdrive, so that the bank senses too low a common mode and
* leaves the outputs' common mode high when HOLD falls. They are no narrower than 1 um, because
* they also hold the refresh nodes at the outputs' level when the refresh switches open (2.05 V
* at fs with the least width), and the charge that they leave on the outputs moves no stored
* level.
* Once HOLD has fallen, HOLDB ties the refresh nodes to the levels that the bank is charged
* to, because the bank is still clocked, and a floating refresh node and plate fell to
* -0.15 V at sf when the refresh switches opened.
{% for bank, charge, refresh in (("A", "P1", "P2"), ("B", "P2", "P1")) %}
{% for side in ("P", "N") %}
XCF{{ bank }}{{ side }} FT{{ bank }}{{ side }} FB{{ bank }}{{ side }} sky130_fd_pr__{{ d.cmfb.dev }} w={{ d.cmfb.fast_side }} l={{ d.cmfb.fast_side }}
XF{{ bank }}{{ side }}1 VCMR FT{{ bank }}{{ side }} {{ charge }} {{ charge }}B VSS VDD integ1_sw_cm
XF{{ bank }}{{ side }}2 VCM FB{{ bank }}{{ side }} {{ charge }} {{ charge }}B VSS VDD integ1_sw_cm
XF{{ bank }}{{ side }}3 FTR{{ bank }}{{ side }} FT{{ bank }}{{ side }} {{ refresh }} {{ refresh }}B VSS VDD integ1_sw_cm
XF{{ bank }}{{ side }}4 FBR{{ bank }}{{ side }} FB{{ bank }}{{ side }} {{ refresh }} {{ refresh }}B VSS VDD integ1_sw_cm
XF{{ bank }}{{ side }}5 CMC FTR{{ bank }}{{ side }} HOLD VSS integ1_sw_fast
XF{{ bank }}{{ side }}6 OUT{{ side }} FBR{{ bank }}{{ side }} HOLD VSS integ1_sw_out
XF{{ bank }}{{ side }}7 VCMR FTR{{ bank }}{{ side }} HOLDB VSS integ1_sw_hold
XF{{ bank }}{{ side }}8 VCM FBR{{ bank }}{{ side }} HOLDB VSS integ1_sw_hold
{% endfor %}
{% endfor %}

* precharge: CMFB node to its reference, outputs to VCM
XPRC CMC VCMR PRE VSS integ1_sw_hold
XPRP OUTP VCM PRE VSS integ1_sw_pre
XPRN OUTN VCM PRE VSS integ1_sw_pre

* sampling and integrating capacitors
XCAPS TOPP BOTP SUMP OUTP TOPN BOTN SUMN OUTN VCM integ1_caps

* Each bottom plate floats with its top plate while its switches change over, and the charge
* that they release and draw then lands on this capacitor rather than on a few tens of fF.
XCBP BOTP VSS sky130_fd_pr__cap_mim_m3_1 w={{ d.caps.bottom_side }} l={{ d.caps.bottom_side }}
XCBN BOTN VSS sky130_fd_pr__cap_mim_m3_1 w={{ d.caps.bottom_side }} l={{ d.caps.bottom_side }}

* top-plate switches, equal so that their charge injections cancel in the summing nodes' common mode
* The NMOS halves pass the charge near VCM. A bottom-plate step of 1.6 V lifts a top plate far
* above VCM, where the NMOS half is nearly cut off by body effect (2.2 V for several ns at ss and
* -40 C), and the PMOS halves pass that charge.
XTVP TOPP VCM P1 P1B VSS VDD integ1_sw_top
XTVN TOPN VCM P1 P1B VSS VDD integ1_sw_top
XTSP TOPP SUMP P2 P2B VSS VDD integ1_sw_top
XTSN TOPN SUMN P2 P2B VSS VDD integ1_sw_top

* half-size dummies on the summing nodes, shorted and driven by the complementary phases, take
* back the channel charge that the top-plate switches leave on the summing nodes when phase 2 ends
XDTP SUMP SUMP P2B P2 VSS VDD integ1_sw_top_dummy
XDTN SUMN SUMN P2B P2 VSS VDD integ1_sw_top_dummy

* bottom-plate switches: input in phase 1, reference chosen by the bit in phase 2
XBIP INP BOTP P1D P1DB VSS VDD integ1_sw_bot
XBIN INN BOTN P1D P1DB VSS VDD integ1_sw_bot
XBRPP VREFP BOTP DP DPB VSS VDD integ1_sw_bot
XBRNP VREFN BOTP DN DNB VSS VDD integ1_sw_bot
XBRNN VREFN BOTN DP DPB VSS VDD integ1_sw_bot
XBRPN VREFP BOTN DN DNB VSS VDD integ1_sw_bot

* summing nodes tied towards VCM until the integrator is released; 8 um wide, so that the
* charge of the input and reference steps taken while HOLD is high mostly flows to VCM and the
* outputs step less before the integrator runs
XHP SUMP VCM HOLD VSS integ1_sw_sum
XHN SUMN VCM HOLD VSS integ1_sw_sum
.ends integ1
