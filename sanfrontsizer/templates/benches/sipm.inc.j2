* SiPM equivalent circuit: n fired cells and the idle rest, each cell Cd from the cathode to its inner node and Rq with Cq
* from there to the anode; an avalanche switch in series with the breakdown source discharges the fired cells' Cd
* until their current falls to the latching current. The cathode sits 1 V of breakdown and Vov above vbl.
.subckt sfs_sipm anode trig cathode n=1 cells={{ record.sipm.microcells }}
Cdi cathode di {max(cells - n, 1e-3) * {{ record.sipm.cd }}}
Rqi di anode {{ '{' }}{{ record.sipm.rq }} / max(cells - n, 1e-3){{ '}' }}
Cqi di anode {max(cells - n, 1e-3) * {{ record.sipm.cq }}}
Cdf cathode df {n * {{ record.sipm.cd }}}
Rqf df anode {{ '{' }}{{ record.sipm.rq }} / n{{ '}' }}
Cqf df anode {n * {{ record.sipm.cq }}}
Sav cathode sa control 0 avalanche
Rav sa sb {{ '{' }}{{ record.sipm.series_resistance }} / n{{ '}' }}
Vbd sb df 1
Bcontrol control 0 V = v(cathode) - v(df) - 1 + v(trig)
.model avalanche sw vt={{ (0.6 + record.sipm.series_resistance * record.sipm.latch_current) / 2 }} vh={{ (0.6 - record.sipm.series_resistance * record.sipm.latch_current) / 2 }} ron=1 roff=1e13
.ends
Ecathode cathode bias_cathode vbl 0 1
Vcathode bias_cathode 0 {{ 1 + record.sipm.overvoltage }}
Cline anode 0 {{ record.anode.cg }}
