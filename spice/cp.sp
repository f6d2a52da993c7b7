* Replica-fed current-steering charge pump with five-bit trim
.subckt cp up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss
.param ccomp=8p cdump=1p

* sink bias and trim legs
Nin iref iref vss vss nmos_lvt l=320n nfin=16 $ long and wide so the legs match their replicas to a few percent
Nleg0 sink0 iref vss vss nmos_lvt l=320n nfin=4 $ 2.5 uA for t0
Nleg1 sink1 iref vss vss nmos_lvt l=320n nfin=8 $ 5 uA for t1
Nleg2 sink2 iref vss vss nmos_lvt l=320n nfin=16 $ 10 uA for t2
Nleg3 sink3 iref vss vss nmos_lvt l=320n nfin=32 $ 20 uA for t3
Nleg4 sink4 iref vss vss nmos_lvt l=320n nfin=64 $ 40 uA for t4
Nen0 tail t0 sink0 vss nmos_lvt l=20n nfin=4 $ scaled with its leg for an equal drop
Nen1 tail t1 sink1 vss nmos_lvt l=20n nfin=8 $ scaled with its leg for an equal drop
Nen2 tail t2 sink2 vss nmos_lvt l=20n nfin=16 $ scaled with its leg for an equal drop
Nen3 tail t3 sink3 vss nmos_lvt l=20n nfin=32 $ scaled with its leg for an equal drop
Nen4 tail t4 sink4 vss nmos_lvt l=20n nfin=64 $ scaled with its leg for an equal drop

* down steering
Ndnout out dn tail vss nmos_lvt l=20n nfin=16 $ 25 mV drop at code 31
Ndndump dump dnb tail vss nmos_lvt l=20n nfin=16 $ matches the output side

* source and up steering
Nsource head vbp vdd vdd pmos_lvt l=80n nfin=256 $ weak inversion for 0.1 V drop at ss and 0.5 V out, wide to match the replica
Nupout out upb head vdd pmos_lvt l=20n nfin=16 $ 25 mV drop at code 31
Nupdump dump up head vdd pmos_lvt l=20n nfin=16 $ matches the output side

* replica of the output branch
Nrleg0 rsink0 iref vss vss nmos_lvt l=320n nfin=4 $ copy of Nleg0
Nrleg1 rsink1 iref vss vss nmos_lvt l=320n nfin=8 $ copy of Nleg1
Nrleg2 rsink2 iref vss vss nmos_lvt l=320n nfin=16 $ copy of Nleg2
Nrleg3 rsink3 iref vss vss nmos_lvt l=320n nfin=32 $ copy of Nleg3
Nrleg4 rsink4 iref vss vss nmos_lvt l=320n nfin=64 $ copy of Nleg4
Nren0 rtail t0 rsink0 vss nmos_lvt l=20n nfin=4 $ copy of Nen0
Nren1 rtail t1 rsink1 vss nmos_lvt l=20n nfin=8 $ copy of Nen1
Nren2 rtail t2 rsink2 vss nmos_lvt l=20n nfin=16 $ copy of Nen2
Nren3 rtail t3 rsink3 vss nmos_lvt l=20n nfin=32 $ copy of Nen3
Nren4 rtail t4 rsink4 vss nmos_lvt l=20n nfin=64 $ copy of Nen4
Nrdn replica vdd rtail vss nmos_lvt l=20n nfin=16 $ copy of Ndnout, always on
Nrsource rhead vbp vdd vdd pmos_lvt l=80n nfin=256 $ copy of Nsource
Nrup replica vss rhead vdd pmos_lvt l=20n nfin=16 $ copy of Nupout, always on

* replica amplifier
* It drives vbp until the replica node sits at out, where the replica's source equals its sink.
Nreptail amptail iref vss vss nmos_lvt l=320n nfin=8 $ 5 uA tail
Nrepplus ampload replica amptail vss nmos_lvt l=20n nfin=8 $ weak inversion, tail keeps 70 mV at 0.3 V in
Nrepminus vbp out amptail vss nmos_lvt l=20n nfin=8 $ weak inversion, tail keeps 70 mV at 0.3 V in
Nrepload ampload ampload vdd vdd pmos_lvt l=20n nfin=4 $ sits near the source gate voltage
Nrepmirror vbp ampload vdd vdd pmos_lvt l=20n nfin=4 $ sits near the source gate voltage
Ccomp vbp vdd {ccomp*cfac}

* dump buffer
Nbuftail buftail iref vss vss nmos_lvt l=320n nfin=16 $ 10 uA tail covers the dump current of a fractional channel
Nbufplus bufload out buftail vss nmos_lvt l=20n nfin=8 $ weak inversion, tail keeps 70 mV at 0.3 V in
Nbufminus dump dump buftail vss nmos_lvt l=20n nfin=8 $ unity feedback from the dump node
Nbufload bufload bufload vdd vdd pmos_lvt l=20n nfin=4 $ mirror load
Nbufmirror dump bufload vdd vdd pmos_lvt l=20n nfin=4 $ mirror load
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
.ends cp
