# Device table of drico_stage; S holds the sizes in um.
r = lambda v: round(v * 20) / 20          # 50 nm grid
f = lambda v: round(v * 10) / 10          # 100 nm grid for widths

# NMOS reference: I = Vgs(MN1)/RN, loop opened between NBIAS and NTAIL
mos('MN1', 'nmos', 'NBIAS', 'nb', 'VSS', 'VSS', S['fn'], S['lr1'], 1, 'W 2u L 1u: reference for the NMOS tail, Vgs over RN', 'NMOS REFERENCE')
mos('MN2', 'nmos', 'np', 'NTAIL', 'nb', 'VSS', S['wr2'], S['lr2'], 1, 'W 12u: follower, low Vgs keeps NBIAS clear of VDDIO at 2.5 V', 'NMOS REFERENCE')
res('RN', 'nb', 'VSS', 0.5, S['lrn'], 'rppd 83k: 9 uA, flat over corners', 'NMOS REFERENCE')
mos('MP3', 'pmos', 'np', 'np', 'VDDIO', 'VDDIO', 4 * S['fr'], S['lr3'], 4, '4 fingers: MN1 runs at a quarter of RN current', 'NMOS REFERENCE')
mos('MP4', 'pmos', 'NBIAS', 'np', 'VDDIO', 'VDDIO', S['fr'], S['lr3'], 1, 'one finger of MP3', 'NMOS REFERENCE')
mos('CN', 'nmos', 'VSS', 'NBIAS', 'VSS', 'VSS', S['wcn'], S['lcn'], 1, '7u x 7u gate capacitor: dominant pole, 69 deg or more', 'NMOS REFERENCE')
mos('MS1', 'nmos', 'np', 'ns', 'VSS', 'VSS', 0.3, 1, 1, 'start-up: pulls np low while nb is low', 'NMOS REFERENCE')
mos('MS2', 'pmos', 'ns', 'VSS', 'VDDIO', 'VDDIO', 0.3, S['lsu'], 1, 'weak pull-up, 3 uA: shorter L keeps the op solvable', 'NMOS REFERENCE')
mos('MS3', 'nmos', 'ns', 'nb', 'VSS', 'VSS', 4, 0.5, 1, 'turns start-up off once nb is up', 'NMOS REFERENCE')

# PMOS reference: I = Vsg(MP1)/RP, loop opened between PBIAS and PTAIL
mos('MP1', 'pmos', 'PBIAS', 'pb', 'VDDIO', 'VDDIO', S['fp'], S['lq1'], 1, 'reference for the PMOS tail, Vsg over RP', 'PMOS REFERENCE')
mos('MP2', 'pmos', 'pn', 'PTAIL', 'pb', 'pb', S['wq2'], S['lq2'], 1, 'W 8u: follower in its own well, no body effect', 'PMOS REFERENCE')
res('RP', 'VDDIO', 'pb', 0.5, S['lrp'], 'rppd 94k: 9 uA, flat over corners', 'PMOS REFERENCE')
mos('MN3', 'nmos', 'pn', 'pn', 'VSS', 'VSS', 4 * S['fq'], S['lq3'], 4, '4 fingers: MP1 runs at a quarter of RP current', 'PMOS REFERENCE')
mos('MN4', 'nmos', 'PBIAS', 'pn', 'VSS', 'VSS', S['fq'], S['lq3'], 1, 'one finger of MN3', 'PMOS REFERENCE')
mos('CP', 'pmos', 'VDDIO', 'PBIAS', 'VDDIO', 'VDDIO', S['wcp'], S['lcp'], 1, '6u x 6u gate capacitor: dominant pole, 69 deg or more', 'PMOS REFERENCE')
mos('MS4', 'nmos', 'PBIAS', 'ps', 'VSS', 'VSS', 0.3, 1, 1, 'start-up: pulls PBIAS low while pn is low', 'PMOS REFERENCE')
mos('MS5', 'pmos', 'ps', 'VSS', 'VDDIO', 'VDDIO', 0.3, S['lsu'], 1, 'weak pull-up, 3 uA: shorter L keeps the op solvable', 'PMOS REFERENCE')
mos('MS6', 'nmos', 'ps', 'pn', 'VSS', 'VSS', 4, 0.5, 1, 'turns start-up off once pn is up', 'PMOS REFERENCE')

# input pairs and tails
mos('MTN', 'nmos', 'csn', 'nb', 'VSS', 'VSS', S['ntn'] * S['fn'], S['lr1'], S['ntn'], S['why_tn'], 'INPUT PAIRS')
mos('M1', 'nmos', 'pu', 'INP', 'csn', 'VSS', S['wn'], S['lpair_n'], 1, S['why_n'], 'INPUT PAIRS')
mos('M2', 'nmos', 'xp', 'INN', 'csn', 'VSS', S['wn'], S['lpair_n'], 1, 'matched to M1', 'INPUT PAIRS')
mos('MTP', 'pmos', 'csp', 'pb', 'VDDIO', 'VDDIO', S['ntp'] * S['fp'], S['lq1'], S['ntp'], S['why_tp'], 'INPUT PAIRS')
mos('M3', 'pmos', 'pd', 'INP', 'csp', 'VDDIO', S['wp'], S['lpair_p'], 1, S['why_p'], 'INPUT PAIRS')
mos('M4', 'pmos', 'xn', 'INN', 'csp', 'VDDIO', S['wp'], S['lpair_p'], 1, 'matched to M3', 'INPUT PAIRS')

# PMOS mirrors, fed by the NMOS pair
mos('MPU', 'pmos', 'pu', 'pu', 'VDDIO', 'VDDIO', S['wpm'], S['lpm'], 1, S['why_pm'], 'PMOS MIRRORS')
mos('MPO', 'pmos', 'OUT', 'pu', 'VDDIO', 'VDDIO', S['bo'] * S['wpm'], S['lpm'], S['bo'], 'pull-up, 3 fingers of MPU', 'PMOS MIRRORS')
mos('MXP', 'pmos', 'xp', 'xp', 'VDDIO', 'VDDIO', S['wpx'], S['lpx'], 1, 'cross mirror input', 'PMOS MIRRORS')
mos('MXPO', 'pmos', 'xpc', 'xp', 'VDDIO', 'VDDIO', S['wpx'], S['lpx'], 1, 'cross mirror output into pd', 'PMOS MIRRORS')
mos('MXPC', 'pmos', 'pd', 'PBIAS', 'xpc', 'xpc', S['wpc'], 0.4, 1, 'cascode, holds MXPO drain near Vsg', 'PMOS MIRRORS')

# NMOS mirrors, fed by the PMOS pair
mos('MPD', 'nmos', 'pd', 'pd', 'VSS', 'VSS', S['wnm'], S['lnm'], 1, S['why_nm'], 'NMOS MIRRORS')
mos('MNO', 'nmos', 'OUT', 'pd', 'VSS', 'VSS', S['bo'] * S['wnm'] * S['kn'], S['lnm'], S['bo'], S['why_no'], 'NMOS MIRRORS')
mos('MXN', 'nmos', 'xn', 'xn', 'VSS', 'VSS', S['wnx'], S['lnx'], 1, 'cross mirror input', 'NMOS MIRRORS')
mos('MXNO', 'nmos', 'xnc', 'xn', 'VSS', 'VSS', S['wnx'], S['lnx'], 1, 'cross mirror output into pu', 'NMOS MIRRORS')
mos('MXNC', 'nmos', 'pu', 'NBIAS', 'xnc', 'VSS', S['wnc'], 0.45, 1, 'cascode, holds MXNO drain near Vgs', 'NMOS MIRRORS')
