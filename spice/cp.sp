* Replica-fed current-steering charge pump with five-bit trim
.subckt cp up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss
.param ccomp=8p cdump=1p rdeg=10k rsource=1000

* sink bias and trim legs
* Up and down match only as well as each output device matches its replica, so the legs run in weak inversion
* on many fins over 100 mV of degeneration. The resistors carry no mismatch, and the degeneration divides the
* current error of a pair's threshold offset by about four.
Nin iref iref sin vss nmos_lvt l=20n nfin=512 $ same fins a microampere as the legs
Rin sin vss {rdeg*rfac}
Nleg0 sink0 iref deg0 vss nmos_lvt l=20n nfin=128
Nleg1 sink1 iref deg1 vss nmos_lvt l=20n nfin=256
Nleg2 sink2 iref deg2 vss nmos_lvt l=20n nfin=512
Nleg3 sink3 iref deg3 vss nmos_lvt l=20n nfin=1024
Nleg4 sink4 iref deg4 vss nmos_lvt l=20n nfin=2048
Rleg0 deg0 vss {rdeg*4*rfac}
Rleg1 deg1 vss {rdeg*2*rfac}
Rleg2 deg2 vss {rdeg*rfac}
Rleg3 deg3 vss {rdeg/2*rfac}
Rleg4 deg4 vss {rdeg/4*rfac}
Nen0 tail t0 sink0 vss nmos_lvt l=20n nfin=4 $ scaled with its leg for an equal drop
Nen1 tail t1 sink1 vss nmos_lvt l=20n nfin=8
Nen2 tail t2 sink2 vss nmos_lvt l=20n nfin=16
Nen3 tail t3 sink3 vss nmos_lvt l=20n nfin=32
Nen4 tail t4 sink4 vss nmos_lvt l=20n nfin=64

* down steering
Ndnout out dn tail vss nmos_lvt l=20n nfin=16
Ndndump dump dnb tail vss nmos_lvt l=20n nfin=16

* source and up steering
* The source is as wide as leaves its gate in control at code 8 and 125 C. At ff and 125 C a 20 nm PMOS of
* 2048 fins carries half of that current with no gate drive, and 4096 fins ran the replica amplifier out of range.
* Its degeneration is as much as code 31 takes at the top of the window at ss with 32-fin up switches, and
* it does more for the pair's match than further fins would.
Nsource head vbp shead vdd pmos_lvt l=20n nfin=2048
Rsource vdd shead {rsource*rfac}
Nupout out upb head vdd pmos_lvt l=20n nfin=32 $ wide for the source's headroom at the window's top end
Nupdump dump up head vdd pmos_lvt l=20n nfin=32

* replica of the output branch
Nrleg0 rsink0 iref rdeg0 vss nmos_lvt l=20n nfin=128
Nrleg1 rsink1 iref rdeg1 vss nmos_lvt l=20n nfin=256
Nrleg2 rsink2 iref rdeg2 vss nmos_lvt l=20n nfin=512
Nrleg3 rsink3 iref rdeg3 vss nmos_lvt l=20n nfin=1024
Nrleg4 rsink4 iref rdeg4 vss nmos_lvt l=20n nfin=2048
Rrleg0 rdeg0 vss {rdeg*4*rfac}
Rrleg1 rdeg1 vss {rdeg*2*rfac}
Rrleg2 rdeg2 vss {rdeg*rfac}
Rrleg3 rdeg3 vss {rdeg/2*rfac}
Rrleg4 rdeg4 vss {rdeg/4*rfac}
Nren0 rtail t0 rsink0 vss nmos_lvt l=20n nfin=4
Nren1 rtail t1 rsink1 vss nmos_lvt l=20n nfin=8
Nren2 rtail t2 rsink2 vss nmos_lvt l=20n nfin=16
Nren3 rtail t3 rsink3 vss nmos_lvt l=20n nfin=32
Nren4 rtail t4 rsink4 vss nmos_lvt l=20n nfin=64
Nrdn replica vdd rtail vss nmos_lvt l=20n nfin=16 $ always on
Nrsource rhead vbp srhead vdd pmos_lvt l=20n nfin=2048
Rrsource vdd srhead {rsource*rfac}
Nrup replica vss rhead vdd pmos_lvt l=20n nfin=32 $ always on

* replica amplifier
* It drives vbp until the replica node sits at out, where the replica's source equals its sink.
* Both amplifiers keep NMOS inputs, because the window sits above mid-supply. At ss and -40 C a PMOS pair
* would have 0.19 V from the window's top end to vdd, where an NMOS pair has 0.285 V above its low end.
* The pairs are wide to lower their gate drive, and the tails carry little degeneration.
Nreptail amptail iref reptaildeg vss nmos_lvt l=20n nfin=12 $ dense and lightly degenerated, for headroom at ss and -40 C
Rreptail reptaildeg vss {rdeg/2*rfac}
Nrepplus ampload replica amptail vss nmos_lvt l=20n nfin=512 $ wide for the tail's headroom and a low offset
Nrepminus vbp out amptail vss nmos_lvt l=20n nfin=512
Nrepload ampload ampload vdd vdd pmos_lvt l=20n nfin=16
Nrepmirror vbp ampload vdd vdd pmos_lvt l=20n nfin=16
Ccomp vbp vdd {ccomp*cfac}

* dump buffer
* Its tail has no degeneration, for headroom at ss and -40 C. It is biased from a copy of the replica
* amplifier's load rather than from iref, so that its current holds across temperature.
Nbufcopy bufbias ampload vdd vdd pmos_lvt l=20n nfin=16
Nbufbias bufbias bufbias vss vss nmos_lvt l=20n nfin=16
Nbuftail buftail bufbias vss vss nmos_lvt l=20n nfin=192 $ twelve times the copy, so that the dump node holds through a 500 ps pulse at code 16
Nbufplus bufload out buftail vss nmos_lvt l=20n nfin=512 $ wide for the tail's headroom at the window's low end
Nbufminus dump dump buftail vss nmos_lvt l=20n nfin=512
Nbufload bufload bufload vdd vdd pmos_lvt l=20n nfin=16
Nbufmirror dump bufload vdd vdd pmos_lvt l=20n nfin=16
Cdump dump vss {cdump*cfac}

Cw_sink0 sink0 vss {cwire}
Cw_sink1 sink1 vss {cwire}
Cw_sink2 sink2 vss {cwire}
Cw_sink3 sink3 vss {cwire}
Cw_sink4 sink4 vss {cwire}
Cw_tail tail vss {cwire}
Cw_head head vss {cwire}
Cw_dump dump vss {cwire}
Cw_rsink0 rsink0 vss {cwire}
Cw_rsink1 rsink1 vss {cwire}
Cw_rsink2 rsink2 vss {cwire}
Cw_rsink3 rsink3 vss {cwire}
Cw_rsink4 rsink4 vss {cwire}
Cw_rtail rtail vss {cwire}
Cw_rhead rhead vss {cwire}
Cw_replica replica vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_amptail amptail vss {cwire}
Cw_ampload ampload vss {cwire}
Cw_buftail buftail vss {cwire}
Cw_bufload bufload vss {cwire}
Cw_sin sin vss {cwire}
Cw_deg0 deg0 vss {cwire}
Cw_deg1 deg1 vss {cwire}
Cw_deg2 deg2 vss {cwire}
Cw_deg3 deg3 vss {cwire}
Cw_deg4 deg4 vss {cwire}
Cw_rdeg0 rdeg0 vss {cwire}
Cw_rdeg1 rdeg1 vss {cwire}
Cw_rdeg2 rdeg2 vss {cwire}
Cw_rdeg3 rdeg3 vss {cwire}
Cw_rdeg4 rdeg4 vss {cwire}
Cw_shead shead vss {cwire}
Cw_srhead srhead vss {cwire}
Cw_reptaildeg reptaildeg vss {cwire}
Cw_bufbias bufbias vss {cwire}
.ends cp
