import os
import sys

import klayout.db as db

KLAYOUT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
os.environ.setdefault('KLAYOUT_PATH', KLAYOUT)
sys.path += [KLAYOUT + '/python', KLAYOUT + '/python/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, 'build', 'gds', 'cal_core.gds')

# Devices by instance path: kind, size (w, l, fingers for MOS; w, l otherwise; Nx for the HBT),
# and nets (MOS: d g s [bulk when not vdd_cal]; resistor: two ends; MIM: top, bottom; HBT: c b e)
DEVICES = {
    'xinv_en_b_n':                ('nmos', ('0.5u', '0.13u', 1), 'en_b cal_en vss'),
    'xinv_en_b_p':                ('pmos', ('1u', '0.13u', 1), 'en_b cal_en vdd_cal'),
    'xinv_en_n':                  ('nmos', ('0.5u', '0.13u', 1), 'en en_b vss'),
    'xinv_en_p':                  ('pmos', ('1u', '0.13u', 1), 'en en_b vdd_cal'),
    'xinv_swap_b_n':              ('nmos', ('0.5u', '0.13u', 1), 'swap_b swap vss'),
    'xinv_swap_b_p':              ('pmos', ('1u', '0.13u', 1), 'swap_b swap vdd_cal'),
    'xnor_straight_na':           ('nmos', ('2u', '0.13u', 1), 'straight swap vss'),
    'xnor_straight_nb':           ('nmos', ('2u', '0.13u', 1), 'straight en_b vss'),
    'xnor_straight_pa':           ('pmos', ('4u', '0.13u', 1), 'nor_straight_mid swap vdd_cal'),
    'xnor_straight_pb':           ('pmos', ('4u', '0.13u', 1), 'straight en_b nor_straight_mid'),
    'xnor_crossed_na':            ('nmos', ('2u', '0.13u', 1), 'crossed swap_b vss'),
    'xnor_crossed_nb':            ('nmos', ('2u', '0.13u', 1), 'crossed en_b vss'),
    'xnor_crossed_pa':            ('pmos', ('4u', '0.13u', 1), 'nor_crossed_mid swap_b vdd_cal'),
    'xnor_crossed_pb':            ('pmos', ('4u', '0.13u', 1), 'crossed en_b nor_crossed_mid'),
    'xswap_delay_r':              ('rppd', ('0.5u', '38u'), 'swap swap_rc'),
    'xswap_delay_c':              ('cmim', ('7u', '7u'), 'swap_rc vss'),
    'xinv_late_b_n':              ('nmos', ('0.5u', '0.13u', 1), 'swap_late_b swap_rc vss'),
    'xinv_late_b_p':              ('pmos', ('1u', '0.13u', 1), 'swap_late_b swap_rc vdd_cal'),
    'xinv_late_n':                ('nmos', ('0.5u', '0.13u', 1), 'swap_late swap_late_b vss'),
    'xinv_late_p':                ('pmos', ('1u', '0.13u', 1), 'swap_late swap_late_b vdd_cal'),
    'xmux_high_n':                ('nmos', ('0.5u', '0.13u', 1), 'equalize swap swap_late_b'),
    'xmux_high_p':                ('pmos', ('1u', '0.13u', 1), 'equalize swap_b swap_late_b'),
    'xmux_low_n':                 ('nmos', ('0.5u', '0.13u', 1), 'equalize swap_b swap_late'),
    'xmux_low_p':                 ('pmos', ('1u', '0.13u', 1), 'equalize swap swap_late'),
    'xnand_track_a_na':           ('nmos', ('1u', '0.13u', 1), 'track_a_n hold_a nand_track_a_mid'),
    'xnand_track_a_nb':           ('nmos', ('1u', '0.13u', 1), 'nand_track_a_mid en vss'),
    'xnand_track_a_pa':           ('pmos', ('2u', '0.13u', 1), 'track_a_n hold_a vdd_cal'),
    'xnand_track_a_pb':           ('pmos', ('2u', '0.13u', 1), 'track_a_n en vdd_cal'),
    'xdelay_1n':                  ('nmos', ('0.5u', '0.13u', 1), 'strobe_1 strobe vss'),
    'xdelay_1p':                  ('pmos', ('1u', '0.13u', 1), 'strobe_1 strobe vdd_cal'),
    'xdelay_2n':                  ('nmos', ('0.5u', '0.13u', 1), 'strobe_2 strobe_1 vss'),
    'xdelay_2p':                  ('pmos', ('1u', '0.13u', 1), 'strobe_2 strobe_1 vdd_cal'),
    'xdelay_3n':                  ('nmos', ('0.5u', '0.13u', 1), 'strobe_3 strobe_2 vss'),
    'xdelay_3p':                  ('pmos', ('1u', '0.13u', 1), 'strobe_3 strobe_2 vdd_cal'),
    'xdelay_4n':                  ('nmos', ('0.5u', '0.13u', 1), 'strobe_late strobe_3 vss'),
    'xdelay_4p':                  ('pmos', ('1u', '0.13u', 1), 'strobe_late strobe_3 vdd_cal'),
    'xnand_eval_na':              ('nmos', ('1u', '0.13u', 1), 'eval_b strobe_late nand_eval_mid'),
    'xnand_eval_nb':              ('nmos', ('1u', '0.13u', 1), 'nand_eval_mid en vss'),
    'xnand_eval_pa':              ('pmos', ('1u', '0.13u', 1), 'eval_b strobe_late vdd_cal'),
    'xnand_eval_pb':              ('pmos', ('1u', '0.13u', 1), 'eval_b en vdd_cal'),
    'xdiode':                     ('pmos', ('8u', '0.13u', 4), 'tail_gate tail_gate vdd_cal'),
    'xconnect':                   ('nmos', ('32u', '0.13u', 4), 'tail_gate en ical'),
    'xpark':                      ('pmos', ('1u', '0.13u', 1), 'tail_gate en vdd_cal'),
    'xbias_source':               ('pmos', ('8u', '0.13u', 4), 'bias tail_gate vdd_cal'),
    'xbias_load':                 ('rppd', ('2u', '9.7u'), 'bias vss'),
    'xbias_decap':                ('cmim', ('8u', '8u'), 'bias vss'),
    'xgate_source':               ('pmos', ('8u', '0.13u', 4), 'gate_bias tail_gate vdd_cal'),
    'xgate_replica':              ('nmos', ('60u', '0.13u', 12), 'gate_bias gate_bias bias'),
    'xgate_decap':                ('cmim', ('4u', '4u'), 'gate_bias vss'),
    'xswap.xtap_rp':              ('cmim', ('6.5u', '6.5u'), 'ref_p xswap.tap_rp'),
    'xswap.xtap_rn':              ('cmim', ('6.5u', '6.5u'), 'ref_n xswap.tap_rn'),
    'xswap.xtap_sp':              ('cmim', ('6.5u', '6.5u'), 'str_p xswap.tap_sp'),
    'xswap.xtap_sn':              ('cmim', ('6.5u', '6.5u'), 'str_n xswap.tap_sn'),
    'xswap.xbias_rp':             ('rppd', ('0.5u', '5.5u'), 'xswap.tap_rp bias'),
    'xswap.xbias_rn':             ('rppd', ('0.5u', '5.5u'), 'xswap.tap_rn bias'),
    'xswap.xbias_sp':             ('rppd', ('0.5u', '5.5u'), 'xswap.tap_sp bias'),
    'xswap.xbias_sn':             ('rppd', ('0.5u', '5.5u'), 'xswap.tap_sn bias'),
    'xswap.xstraight_rp':         ('nmos', ('12u', '0.13u', 4), 'xswap.tap_rp straight quad_p'),
    'xswap.xstraight_rn':         ('nmos', ('12u', '0.13u', 4), 'xswap.tap_rn straight quad_n'),
    'xswap.xstraight_sp':         ('nmos', ('12u', '0.13u', 4), 'xswap.tap_sp straight direct_p'),
    'xswap.xstraight_sn':         ('nmos', ('12u', '0.13u', 4), 'xswap.tap_sn straight direct_n'),
    'xswap.xcrossed_rp':          ('nmos', ('12u', '0.13u', 4), 'xswap.tap_rp crossed direct_p'),
    'xswap.xcrossed_rn':          ('nmos', ('12u', '0.13u', 4), 'xswap.tap_rn crossed direct_n'),
    'xswap.xcrossed_sp':          ('nmos', ('12u', '0.13u', 4), 'xswap.tap_sp crossed quad_p'),
    'xswap.xcrossed_sn':          ('nmos', ('12u', '0.13u', 4), 'xswap.tap_sn crossed quad_n'),
    'xdrive.xcouple_p':           ('cmim', ('5u', '5u'), 'quad_p xdrive.base_p'),
    'xdrive.xcouple_n':           ('cmim', ('5u', '5u'), 'quad_n xdrive.base_n'),
    'xdrive.xbase_p':             ('rppd', ('0.5u', '4u'), 'vdd_cal xdrive.base_p'),
    'xdrive.xbase_n':             ('rppd', ('0.5u', '4u'), 'vdd_cal xdrive.base_n'),
    'xdrive.xpair_p':             ('npn13G2', (1,), 'drive_n xdrive.base_p xdrive.emitter'),
    'xdrive.xpair_n':             ('npn13G2', (1,), 'drive_p xdrive.base_n xdrive.emitter'),
    'xdrive.xload_p':             ('rppd', ('2u', '3u'), 'vdd_cal drive_p'),
    'xdrive.xload_n':             ('rppd', ('2u', '3u'), 'vdd_cal drive_n'),
    'xdrive.xreference':          ('pmos', ('4u', '0.13u', 2), 'xdrive.tail_n_gate tail_gate vdd_cal'),
    'xdrive.xdiode':              ('nmos', ('2u', '0.13u', 1), 'xdrive.tail_n_gate xdrive.tail_n_gate vss'),
    'xdrive.xtail':               ('nmos', ('100u', '0.13u', 20), 'xdrive.emitter xdrive.tail_n_gate vss'),
    'xdrive.xpark':               ('nmos', ('0.5u', '0.13u', 1), 'xdrive.tail_n_gate en_b vss'),
    'xdrive.xtrickle':            ('rhigh', ('0.5u', '180u'), 'xdrive.emitter vss'),
    'xquad.xcq_p':                ('cmim', ('5u', '5u'), 'drive_p lo_p'),
    'xquad.xcq_n':                ('cmim', ('5u', '5u'), 'drive_n lo_n'),
    'xquad.xrq_p':                ('rppd', ('1.2u', '4.6u'), 'lo_p gate_bias'),
    'xquad.xrq_n':                ('rppd', ('1.2u', '4.6u'), 'lo_n gate_bias'),
    'xquad.xcd_p':                ('cmim', ('4u', '4u'), 'direct_p rf_p'),
    'xquad.xcd_n':                ('cmim', ('4u', '4u'), 'direct_n rf_n'),
    # The schematic's 0.5u x 0.4u body is below Rppd.e (0.5 um of SalBlock), so these hold its 0.8 squares at
    # the shortest legal length.
    'xquad.xrd_p':                ('rppd', ('0.625u', '0.5u'), 'rf_p bias'),
    'xquad.xrd_n':                ('rppd', ('0.625u', '0.5u'), 'rf_n bias'),
    'xquad.xpark_qp':             ('rppd', ('0.5u', '19u'), 'quad_p bias'),
    'xquad.xpark_qn':             ('rppd', ('0.5u', '19u'), 'quad_n bias'),
    'xquad.xpark_dp':             ('rppd', ('0.5u', '19u'), 'direct_p bias'),
    'xquad.xpark_dn':             ('rppd', ('0.5u', '19u'), 'direct_n bias'),
    'xdetector.xquad_1':          ('nmos', ('6u', '0.13u', 2), 'if_p lo_p rf_p'),
    'xdetector.xquad_2':          ('nmos', ('6u', '0.13u', 2), 'if_p lo_n rf_n'),
    'xdetector.xquad_3':          ('nmos', ('6u', '0.13u', 2), 'if_n lo_p rf_n'),
    'xdetector.xquad_4':          ('nmos', ('6u', '0.13u', 2), 'if_n lo_n rf_p'),
    'xdetector.xreplica':         ('nmos', ('20u', '0.13u', 4), 'gate_bias gate_bias bias'),
    'xlowpass.xr2a_p':            ('rppd', ('0.5u', '1.9u'), 'if_p xlowpass.mid_p'),
    'xlowpass.xr2a_n':            ('rppd', ('0.5u', '1.9u'), 'if_n xlowpass.mid_n'),
    'xlowpass.xmid_p':            ('cmim', ('4u', '4u'), 'xlowpass.mid_p vss'),
    'xlowpass.xmid_n':            ('cmim', ('4u', '4u'), 'xlowpass.mid_n vss'),
    'xlowpass.xr2b_p':            ('rppd', ('0.5u', '1.9u'), 'xlowpass.mid_p filtered_p'),
    'xlowpass.xr2b_n':            ('rppd', ('0.5u', '1.9u'), 'xlowpass.mid_n filtered_n'),
    'xlowpass.xequalize_in':      ('nmos', ('1u', '0.13u', 1), 'if_p equalize if_n'),
    'xlowpass.xequalize':         ('nmos', ('1u', '0.13u', 1), 'filtered_p equalize filtered_n'),
    'xpreamp.xtail_1':            ('pmos', ('80u', '0.13u', 20), 'xpreamp.tail_1 tail_gate vdd_cal'),
    'xpreamp.xin_1p':             ('pmos', ('50u', '0.2u', 8), 'xpreamp.drop_1p filtered_n xpreamp.tail_1'),
    'xpreamp.xin_1n':             ('pmos', ('50u', '0.2u', 8), 'xpreamp.drop_1n filtered_p xpreamp.tail_1'),
    'xpreamp.xreplica_1p':        ('pmos', ('5u', '0.2u', 2), 'xpreamp.sink_gate filtered_n xpreamp.tail_1'),
    'xpreamp.xreplica_1n':        ('pmos', ('5u', '0.2u', 2), 'xpreamp.sink_gate filtered_p xpreamp.tail_1'),
    'xpreamp.xsink_diode':        ('nmos', ('8u', '2u', 2), 'xpreamp.sink_gate xpreamp.sink_gate vss'),
    'xpreamp.xsink_p':            ('nmos', ('36u', '2u', 8), 'xpreamp.drop_1p xpreamp.sink_gate vss'),
    'xpreamp.xsink_n':            ('nmos', ('36u', '2u', 8), 'xpreamp.drop_1n xpreamp.sink_gate vss'),
    'xpreamp.xload_1p':           ('rsil', ('0.5u', '520u'), 'xpreamp.drop_1p vss'),
    'xpreamp.xload_1n':           ('rsil', ('0.5u', '520u'), 'xpreamp.drop_1n vss'),
    'xpreamp.xtail_2':            ('pmos', ('90u', '0.13u', 18), 'xpreamp.tail_2 tail_gate vdd_cal'),
    'xpreamp.xin_2p':             ('pmos', ('40u', '0.13u', 8), 'amplified xpreamp.drop_1p xpreamp.tail_2'),
    'xpreamp.xin_2n':             ('pmos', ('40u', '0.13u', 8), 'xpreamp.drop_2n xpreamp.drop_1n xpreamp.tail_2'),
    'xpreamp.xreplica_2p':        ('pmos', ('6u', '0.13u', 2), 'xpreamp.sink_gate_2 xpreamp.drop_1p xpreamp.tail_2'),
    'xpreamp.xreplica_2n':        ('pmos', ('6u', '0.13u', 2), 'xpreamp.sink_gate_2 xpreamp.drop_1n xpreamp.tail_2'),
    'xpreamp.xsink_diode_2':      ('nmos', ('8u', '1u', 2), 'xpreamp.sink_gate_2 xpreamp.sink_gate_2 vss'),
    'xpreamp.xsink_2p':           ('nmos', ('18u', '1u', 2), 'amplified xpreamp.sink_gate_2 vss'),
    'xpreamp.xsink_2n':           ('nmos', ('18u', '1u', 2), 'xpreamp.drop_2n xpreamp.sink_gate_2 vss'),
    'xpreamp.xload_2p':           ('rsil', ('0.5u', '253u'), 'amplified vss'),
    'xpreamp.xload_2n':           ('rsil', ('0.5u', '253u'), 'xpreamp.drop_2n vss'),
    'xpreamp.xneutral_p':         ('cmim', ('3.7u', '3.7u'), 'filtered_n xpreamp.drop_1n'),
    'xpreamp.xneutral_n':         ('cmim', ('3.7u', '3.7u'), 'filtered_p xpreamp.drop_1p'),
    'xhold_a.xboost':             ('cmim', ('6.5u', '6.5u'), 'xhold_a.top xhold_a.bottom'),
    'xhold_a.xcharge':            ('pmos', ('1u', '0.13u', 1), 'xhold_a.top xhold_a.gate vdd_cal xhold_a.top'),
    'xhold_a.xground':            ('nmos', ('0.5u', '1u', 1), 'xhold_a.bottom track_a_n vss'),
    'xhold_a.xconnect':           ('pmos', ('2u', '0.13u', 1), 'xhold_a.gate track_a_n xhold_a.top xhold_a.top'),
    'xhold_a.xfollow':            ('nmos', ('1u', '0.13u', 1), 'xhold_a.bottom xhold_a.gate amplified'),
    'xhold_a.xrelease_cascode':   ('nmos', ('2u', '0.13u', 1), 'xhold_a.gate vdd_cal xhold_a.release'),
    'xhold_a.xrelease':           ('nmos', ('2u', '0.13u', 1), 'xhold_a.release track_a_n vss'),
    'xhold_a.xswitch':            ('nmos', ('2u', '0.13u', 1), 'amplified xhold_a.gate held_a'),
    'xhold_a.xdummy':             ('nmos', ('1u', '0.13u', 1), 'held_a track_a_n held_a'),
    'xhold_a.xcap_1':             ('cmim', ('8.12u', '8.12u'), 'held_a vss'),
    'xhold_a.xcap_2':             ('cmim', ('8.12u', '8.12u'), 'held_a vss'),
    'xcomparator.xtail':          ('pmos', ('8u', '0.13u', 2), 'xcomparator.tail eval_b vdd_cal'),
    'xcomparator.xin_p':          ('pmos', ('8u', '0.5u', 2), 'xcomparator.out_p held_a xcomparator.tail'),
    'xcomparator.xin_n':          ('pmos', ('8u', '0.5u', 2), 'xcomparator.out_n held_b xcomparator.tail'),
    'xcomparator.xcross_np':      ('nmos', ('2u', '0.13u', 1), 'xcomparator.out_p xcomparator.out_n vss'),
    'xcomparator.xcross_nn':      ('nmos', ('2u', '0.13u', 1), 'xcomparator.out_n xcomparator.out_p vss'),
    'xcomparator.xreset_op':      ('nmos', ('1u', '0.13u', 1), 'xcomparator.out_p eval_b vss'),
    'xcomparator.xreset_on':      ('nmos', ('1u', '0.13u', 1), 'xcomparator.out_n eval_b vss'),
    'xcomparator.xnor_q_n1':      ('nmos', ('0.5u', '0.13u', 1), 'xcomparator.q_int xcomparator.out_p vss'),
    'xcomparator.xnor_q_n2':      ('nmos', ('0.5u', '0.13u', 1), 'xcomparator.q_int xcomparator.qb_int vss'),
    'xcomparator.xnor_q_p1':      ('pmos', ('1.5u', '0.13u', 1), 'xcomparator.q_mid xcomparator.out_p vdd_cal'),
    'xcomparator.xnor_q_p2':      ('pmos', ('1.5u', '0.13u', 1), 'xcomparator.q_int xcomparator.qb_int xcomparator.q_mid'),
    'xcomparator.xnor_qb_n1':     ('nmos', ('0.5u', '0.13u', 1), 'xcomparator.qb_int xcomparator.out_n vss'),
    'xcomparator.xnor_qb_n2':     ('nmos', ('0.5u', '0.13u', 1), 'xcomparator.qb_int xcomparator.q_int vss'),
    'xcomparator.xnor_qb_p1':     ('pmos', ('1.5u', '0.13u', 1), 'xcomparator.qb_mid xcomparator.out_n vdd_cal'),
    'xcomparator.xnor_qb_p2':     ('pmos', ('1.5u', '0.13u', 1), 'xcomparator.qb_int xcomparator.q_int xcomparator.qb_mid'),
    'xcomparator.xbuf_n':         ('nmos', ('0.5u', '0.13u', 1), 'dec xcomparator.qb_int vss'),
    'xcomparator.xbuf_p':         ('pmos', ('1u', '0.13u', 1), 'dec xcomparator.qb_int vdd_cal'),
}

# Matched devices drawn as two halves in parallel, so that each pair shares one centroid
HALVES = {
    'xdetector.xquad_1', 'xdetector.xquad_2', 'xdetector.xquad_3', 'xdetector.xquad_4',
    'xpreamp.xin_1p', 'xpreamp.xin_1n', 'xcomparator.xin_p', 'xcomparator.xin_n',
    'xcomparator.xtail',
}

# Long resistors folded into this many series segments (odd, so both ends stay at opposite sides)
SEGMENTS = {
    'xswap_delay_r': 3, 'xdrive.xtrickle': 5, 'xquad.xpark_qp': 3, 'xquad.xpark_qn': 3,
    'xquad.xpark_dp': 3, 'xquad.xpark_dn': 3, 'xpreamp.xload_1p': 5, 'xpreamp.xload_1n': 5,
    'xpreamp.xload_2p': 3, 'xpreamp.xload_2n': 3,
}

PORTS = 'ref_p ref_n str_p str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal vss'.split()
PROBED = ['held_a', 'held_b']

# Rows from the bottom up, each drawn left to right. 'ptap' ties the substrate to vss, and
# 'ntap:NET' ties the well of the run of pMOS beside it. A row that starts with '@PITCH,FIRST'
# centres its items on columns, FIRST um from the left and PITCH um apart.
ROWS = [
    # LO-rate part, placed and wired by hand, then the detector's low-pass and the driver's tail
    'lo_group',
    'ptap xlowpass.xequalize_in xlowpass.xequalize ptap',
    'xlowpass.xmid_p xlowpass.xr2a_p xlowpass.xr2b_p xlowpass.xr2b_n xlowpass.xr2a_n xlowpass.xmid_n',
    'ptap xdrive.xdiode xdrive.xtail xdrive.xpark ptap xdrive.xtrickle ntap:vdd_cal xdrive.xreference ntap:vdd_cal',

    # preamplifier
    'xpreamp.xneutral_p xpreamp.xneutral_n',
    'ntap:vdd_cal xpreamp.xreplica_1p xpreamp.xin_1p#1 xpreamp.xin_1n#1 xpreamp.xtail_1 xpreamp.xin_1n#2 '
    'xpreamp.xin_1p#2 xpreamp.xreplica_1n ntap:vdd_cal',
    'ntap:vdd_cal xpreamp.xreplica_2p xpreamp.xin_2p xpreamp.xtail_2 xpreamp.xin_2n xpreamp.xreplica_2n ntap:vdd_cal',
    'ptap xpreamp.xsink_p xpreamp.xsink_diode xpreamp.xsink_n ptap',
    'ptap xpreamp.xsink_2p xpreamp.xsink_diode_2 xpreamp.xsink_2n ptap',
    'xpreamp.xload_1p xpreamp.xload_2p xpreamp.xload_2n xpreamp.xload_1n',

    # holds, B the mirror image of A
    '@34,24 hold:a hold:b',

    # comparator, the tail halves between the input halves so that eval_b lies alike beside both inputs
    'ntap:vdd_cal xcomparator.xin_p#1 xcomparator.xtail#1 xcomparator.xin_n#1 xcomparator.xin_n#2 '
    'xcomparator.xtail#2 xcomparator.xin_p#2 xcomparator.xnor_q_p1 xcomparator.xnor_q_p2 xcomparator.xnor_qb_p1 '
    'xcomparator.xnor_qb_p2 xcomparator.xbuf_p ntap:vdd_cal',
    'ptap xcomparator.xcross_np xcomparator.xreset_op xcomparator.xreset_on xcomparator.xcross_nn '
    'xcomparator.xnor_q_n1 xcomparator.xnor_q_n2 xcomparator.xnor_qb_n1 xcomparator.xnor_qb_n2 '
    'xcomparator.xbuf_n ptap',

    # logic, bias and reference, above the analog rows and clear of the detector output
    'xswap_delay_r xbias_load xswap_delay_c xbias_decap xgate_decap',
    'ptap xinv_en_b_n xinv_en_n xinv_swap_b_n xnor_straight_na xnor_straight_nb xnor_crossed_na '
    'xnor_crossed_nb xinv_late_b_n xinv_late_n xmux_high_n xmux_low_n ptap',
    'ntap:vdd_cal xinv_en_b_p xinv_en_p xinv_swap_b_p xnor_straight_pa xnor_straight_pb xnor_crossed_pa '
    'xnor_crossed_pb xinv_late_b_p xinv_late_p xmux_high_p xmux_low_p ntap:vdd_cal',
    'ntap:vdd_cal xdelay_1p xdelay_2p '
    'xdelay_3p xdelay_4p xnand_eval_pa xnand_eval_pb xdiode xpark xbias_source xgate_source ntap:vdd_cal',
    'ptap xdelay_1n xdelay_2n '
    'xdelay_3n xdelay_4n xnand_eval_na xnand_eval_nb xconnect xgate_replica ptap',
]

# Hold A with its track drive, bottom-up. The boost capacitor sits beside the pMOS that share its well.
HOLD = [
    'ptap xhold_a.xground xhold_a.xfollow xhold_a.xrelease_cascode xhold_a.xrelease xhold_a.xswitch '
    'xhold_a.xdummy xnand_track_a_na xnand_track_a_nb ptap',
    'ntap:xhold_a.top xhold_a.xcharge xhold_a.xconnect xhold_a.xboost ntap:vdd_cal xnand_track_a_pa '
    'xnand_track_a_pb ntap:vdd_cal',
    'xhold_a.xcap_1 xhold_a.xcap_2',
]
HOLD_OUTSIDE = {'amplified': -1, 'held_a': +1, 'hold_a': +1, 'en': +1, 'vdd_cal': +1, 'vss': +1}

# Logic nets run their spines left of the rows, away from the detector output, preamplifier and holds
LOGIC = 'equalize straight crossed swap swap_b swap_rc swap_late swap_late_b hold_a hold_b strobe en en_b'.split()

# Hold B's control runs up the right edge, as hold A's runs up the left, so that neither crosses the
# other's held line.
RIGHT = ['hold_b']

# Pairs whose tracks span the same length in every channel that they share
MATCHED = ['xcomparator.out_p xcomparator.out_n', 'xcomparator.q_int xcomparator.qb_int', 'held_a held_b']

# Quiet nets keep a free track and four spine pitches to every neighbour. Without them the
# boosted node of hold B coupled 3 fF into held_a.
QUIET = [
    'if_p', 'if_n', 'xlowpass.mid_p', 'xlowpass.mid_n', 'filtered_p', 'filtered_n',
    'xpreamp.drop_1p', 'xpreamp.drop_1n', 'xpreamp.drop_2n', 'amplified', 'held_a', 'held_b', 'eval_b',
    'xcomparator.out_p', 'xcomparator.out_n', 'xcomparator.q_int', 'xcomparator.qb_int',
    'bias', 'tail_gate', 'xhold_a.gate', 'xhold_a.top', 'track_a_n', 'hold_a', 'hold_b',
]

LAYER = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'NWell': (31, 0), 'Metal4.pin': (50, 2), 'Metal4.text': (50, 25),
}
VIA_METALS = {'Via1': ('Metal1', 'Metal2'), 'Via2': ('Metal2', 'Metal3'), 'Via3': ('Metal3', 'Metal4'),
             'Via4': ('Metal4', 'Metal5')}

GAP = 1.0          # between devices in a row
PITCH = 0.6        # routing tracks
WIRE = 0.3
SPINE_X = -2.0     # first vertical spine, left of the rows


def microns(value):
    return float(value.rstrip('u'))


def grid(value):
    return round(value / 0.01) * 0.01


def text_u(value):
    return '%gu' % round(value, 4)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('cal_core')
        self.index = {name: self.layout.layer(*gds) for name, gds in LAYER.items()}
        self.target = self.top
        self.parts = {}

    def box(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, name, x, y):
        lower, upper = VIA_METALS[name]
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            self.box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, net, x, y):
        self.box('Metal4.pin', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.top.shapes(self.index['Metal4.text']).insert(db.DText(net, db.DTrans(x, y)))


def pcell(drawing, kind, params):
    cell = drawing.layout.create_cell(kind, 'SG13_dev', params)
    if cell is None:
        raise SystemExit('no PCell %s' % kind)
    return cell


def shapes_of(drawing, cell, gds):
    index = drawing.layout.find_layer(*gds)
    if index is None:
        return []
    boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (s.dbbox() for s in cell.shapes(index).each()) if b.width() > 0 and b.height() > 0}
    return sorted(boxes)


class Part:
    """One drawn device: its PCell, added shapes and pins in its own coordinates."""

    def __init__(self, cell, extra, pins):
        self.cell = cell
        self.extra = extra
        self.pins = pins
        self.bulk = None
        self.labels = []
        self.metal4 = []
        boxes = [cell.dbbox()] + [db.DBox(*coords) for _, coords in extra]
        self.bbox = boxes[0]
        for b in boxes[1:]:
            self.bbox += b


def mos(drawing, kind, w, l, fingers, nets):
    cell = pcell(drawing, kind, {'w': text_u(w), 'l': text_u(l), 'ng': str(fingers)})
    strips = shapes_of(drawing, cell, LAYER['Metal1'])
    gates = shapes_of(drawing, cell, LAYER['GatPoly'])
    height = strips[0][3]
    centers = [(s[0] + s[2]) / 2 for s in strips]
    extra = []

    # gate strap below the channel
    left, right = gates[0][0] - 0.1, gates[-1][2] + 0.1
    extra.append(('GatPoly', (left, -0.52, right, -0.17)))
    for g in gates:
        x = (g[0] + g[2]) / 2
        extra.append(('Cont', (x - 0.08, -0.425, x + 0.08, -0.265)))
    extra.append(('Metal1', (left, -0.475, right, -0.215)))
    gate_pin = ((left + right) / 2, -0.345)

    if fingers == 1:
        source_pin = (centers[0], height - 0.145)
        drain_pin = (centers[1], height - 0.145)
        drain_layer = 'Metal1'
    else:
        # sources strapped on Metal1 above, drains on Metal2 across the middle
        for s in strips[0::2]:
            extra.append(('Metal1', (s[0], height, s[2], height + 0.48)))
        last_source = strips[fingers if fingers % 2 == 0 else fingers - 1]
        extra.append(('Metal1', (strips[0][0], height + 0.22, last_source[2], height + 0.48)))
        source_pin = (centers[0], height + 0.35)
        middle = height / 2
        for x in centers[1::2]:
            extra.append(('Via1', (x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)))
            extra.append(('Metal1', (x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)))
        extra.append(('Metal2', (centers[1] - 0.15, middle - 0.15, centers[1::2][-1] + 0.15, middle + 0.15)))
        drain_pin = (centers[1], middle)
        drain_layer = 'Metal2'
    d, g, s = nets[:3]
    pins = [(d, drain_layer, drain_pin, +1), (g, 'Metal1', gate_pin, -1), (s, 'Metal1', source_pin, +1)]
    part = Part(cell, extra, pins)
    if kind == 'pmos':
        part.bulk = nets[3] if len(nets) > 3 else 'vdd_cal'
    return part


def resistor(drawing, kind, w, l, segments, nets):
    cell = pcell(drawing, kind, {'w': text_u(w), 'l': text_u(grid(l / segments)),
                                 'NumberOfSegments': segments, 'SegmentConnection': 'Serial'})
    ends = shapes_of(drawing, cell, (8, 2))
    low = min(ends, key=lambda b: (b[0], b[1]))
    high = max(ends, key=lambda b: (b[0], b[1]))
    a, b = nets[:2]
    pins = [(a, 'Metal1', ((low[0] + low[2]) / 2, (low[1] + low[3]) / 2), -1),
            (b, 'Metal1', ((high[0] + high[2]) / 2, (high[1] + high[3]) / 2), +1)]
    return Part(cell, [], pins)


def mim(drawing, w, l, nets):
    cell = pcell(drawing, 'cmim', {'w': text_u(w), 'l': text_u(l)})
    x = w / 2

    # top plate brought out on TopMetal1 to its own Metal5 island
    extra = [('TopMetal1', (x - 0.9, l - 0.5, x + 0.9, l + 3.3)),
             ('Metal5', (x - 0.6, l + 1.7, x + 0.6, l + 3.1)),
             ('TopVia1', (x - 0.21, l + 2.19, x + 0.21, l + 2.61)),
             ('Via4', (x - 0.095, l + 2.305, x + 0.095, l + 2.495)),
             ('Metal4', (x - 0.145, l + 2.255, x + 0.145, l + 2.545)),
             # bottom plate through a Metal5 tab
             ('Metal5', (x - 0.5, -1.6, x + 0.5, -0.5)),
             ('Via4', (x - 0.095, -1.295, x + 0.095, -1.105)),
             ('Metal4', (x - 0.145, -1.345, x + 0.145, -1.055))]
    top, bottom = nets
    pins = [(top, 'Metal4', (x, l + 2.4), +1), (bottom, 'Metal4', (x, -1.2), -1)]
    part = Part(cell, extra, pins)
    # Spines keep out from under a bottom plate that moves, since Metal4 couples to it.
    if bottom != 'vss':
        part.metal4 = [(bottom, grid(PITCH * k), 0.0, l) for k in range(int(w / PITCH) + 1)]
    return part


def hbt(drawing, nx, nets):
    cell = pcell(drawing, 'npn13G2', {'Nx': nx})
    c, b, e = nets
    # The base via sits below the base contact, clear of the emitter's Metal2.
    extra = [('Metal1', (-0.15, -1.95, 0.15, -1.02))]
    pins = [(c, 'Metal1', (-0.6, 1.13), +1), (e, 'Metal2', (0.6, 0.0), +1), (b, 'Metal1', (0.0, -1.75), -1)]
    return Part(cell, extra, pins)


def ptap(drawing):
    cell = pcell(drawing, 'ptap1', {'w': '1u', 'l': '1u'})
    return Part(cell, [], [('vss', 'Metal1', (0.5, 0.5), +1)])


def ntap(drawing, net):
    # Drawn by hand: the kit's ntap1 adds an nBuLay that fails NBL.a against the row's NWell.
    cell = drawing.layout.create_cell('ntap')
    shapes = [('Activ', (0, 0, 1, 1)), ('Metal1', (0.03, 0.03, 0.97, 0.97)), ('NWell', (-0.24, -0.24, 1.24, 1.24))]
    shapes += [('Cont', (x, y, x + 0.16, y + 0.16)) for x in (0.08, 0.42, 0.76) for y in (0.08, 0.42, 0.76)]
    for layer, coords in shapes:
        cell.shapes(drawing.index[layer]).insert(db.DBox(*coords))
    part = Part(cell, [], [(net, 'Metal1', (0.5, 0.5), +1)])
    part.bulk = net
    return part


# Orientations as (rotation in quarter turns, mirror about the x axis first)
R0, R180, FLIP_Y, FLIP_X = (0, False), (2, False), (0, True), (2, True)


class Group:
    """Devices placed by hand in a cell of their own, with hand-drawn wires."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.pins = {}
        self.exits = []
        self.labels = []

    def put(self, item, net, x, y, orientation=R0):
        """Places item so that its first pin on net lands at (x, y), or its origin there when net is None."""
        part = make_part(self.drawing, item)
        turn = db.DTrans(orientation[0], orientation[1], 0, 0)
        if net is None:
            dx, dy = x, y
        else:
            anchor = turn * db.DPoint(*next(p[2] for p in part.pins if p[0] == net))
            dx, dy = grid(x - anchor.x), grid(y - anchor.y)
        trans = db.DTrans(orientation[0], orientation[1], dx, dy)
        self.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        for layer, coords in part.extra:
            b = trans * db.DBox(*coords)
            self.cell.shapes(self.drawing.index[layer]).insert(b)
        for pin_net, _, point, _ in part.pins:
            p = trans * db.DPoint(*point)
            self.pins.setdefault((item, pin_net), (grid(p.x), grid(p.y)))
        return part

    def pin(self, item, net):
        return self.pins[(item, net)]

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        self.drawing.target = self.cell
        self.drawing.wire(layer, x1, y1, x2, y2, width)
        self.drawing.target = self.drawing.top

    def path(self, layer, points, width=WIRE):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high> at one point."""
        self.drawing.target = self.cell
        for level in range(low, high):
            self.drawing.via('Via%d' % level, x, y)
        # pads of the minimum area where the stack passes through a metal, and on Metal4
        for level in [m for m in range(low, high + 1) if low < m < high or m == 4]:
            self.drawing.box('Metal%d' % level, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.drawing.target = self.drawing.top

    def exit(self, net, layer, x, y):
        self.exits.append((net, layer, (x, y), +1))


def lo_group(drawing):
    """Swap, gate driver, quadrature arms and detector, placed and wired by hand.

    The slow nets leave up the edges and at the top, where the rows' channels take them over.
    """
    group = Group(drawing, 'lo_group')
    put, pin, wire, path, stack = group.put, group.pin, group.wire, group.path, group.stack
    center = 17.44

    def mirror(x):
        return grid(2 * center - x)

    # Taps below, switches above them, each tap centred between its two switches. Every tap column
    # is drawn alike, since a difference between the two paths is an offset that swapping keeps.
    switch_x = [grid(2.18 + 4.36 * i) for i in range(8)]
    tap_x = [grid(4.36 + 8.72 * j) for j in range(4)]
    switches = ['xswap.xstraight_rp', 'xswap.xcrossed_rp', 'xswap.xcrossed_rn', 'xswap.xstraight_rn',
                'xswap.xstraight_sp', 'xswap.xcrossed_sp', 'xswap.xcrossed_sn', 'xswap.xstraight_sn']
    taps = ['rp', 'rn', 'sp', 'sn']
    ports = ['ref_p', 'ref_n', 'str_p', 'str_n']
    tap_y, switch_y = 11.0, 16.2
    drain_y = switch_y + 1.5
    straight_y, crossed_y = switch_y - 1.9, switch_y - 1.2
    for j, tap in enumerate(taps):
        net = 'xswap.tap_' + tap
        put('xswap.xtap_' + tap, net, tap_x[j], tap_y, R180)
        port = pin('xswap.xtap_' + tap, ports[j])
        group.labels.append((ports[j],) + port)
        wire('Metal4', port[0], port[1] - 0.2, port[0], port[1] + 0.2, 0.4)
        put('xswap.xbias_' + tap, net, tap_x[j], drain_y, FLIP_Y)
        wire('Metal4', tap_x[j], tap_y, tap_x[j], drain_y)
        stack(tap_x[j], drain_y, 1, 4)
        stack(tap_x[j], pin('xswap.xbias_' + tap, 'bias')[1], 1, 2)
    for i, name in enumerate(switches):
        put(name, None, grid(switch_x[i] - 1.17), switch_y)
        drain = pin(name, DEVICES[name][2].split()[0])
        stack(drain[0], drain[1], 2, 3)
        gate_x, gate_y = pin(name, DEVICES[name][2].split()[1])
        stack(gate_x, gate_y, 1, 2)
        if 'straight' in name:
            wire('Metal2', gate_x, gate_y, gate_x, straight_y, 0.2)
        else:
            wire('Metal2', gate_x, gate_y, gate_x, crossed_y, 0.2)
            stack(gate_x, crossed_y, 2, 3)
    for j in range(4):
        left, right = switch_x[2 * j] - 0.51, switch_x[2 * j + 1] - 0.51
        wire('Metal3', left, drain_y, right, drain_y)
    bias_y = pin('xswap.xbias_rp', 'bias')[1]
    wire('Metal2', -1.0, bias_y, tap_x[-1], bias_y)
    shield_y = grid(bias_y + 1.3)
    wire('Metal2', -1.6, shield_y, switch_x[-1], shield_y)
    stack(-1.6, shield_y, 2, 4)
    wire('Metal2', -2.2, straight_y, switch_x[-1], straight_y)
    wire('Metal3', -2.8, crossed_y, switch_x[6], crossed_y)
    for x in (switch_x[-1] + 1.8, -0.8):
        put('ptap', None, x, switch_y + 0.5)

    # Swap outputs on four tracks of equal length. Each lies beside its in-phase neighbour, and
    # the two antiphase middle tracks are spaced wider, since their coupling counts twice.
    track = {'quad_p': 20.4, 'direct_p': 21.6, 'direct_n': 23.4, 'quad_n': 24.6}
    for name in switches:
        net = DEVICES[name][2].split()[2]
        x, y = pin(name, net)
        stack(x, y, 1, 2)
        wire('Metal2', x, y, x, track[net], 0.2)
        stack(x, track[net], 2, 3)
    source_x = [x - 1.02 for x in switch_x]
    spans = {'quad_p': (source_x[0], source_x[5]), 'quad_n': (source_x[1], source_x[6]),
             'direct_p': (source_x[1], source_x[6]), 'direct_n': (source_x[2], source_x[7])}
    for net, (low, high) in spans.items():
        wire('Metal3', low, track[net], high, track[net])

    # coupling and channel arm capacitors, each over its own park resistor
    arm_y = track['quad_n'] + 1.8
    arms = [('xquad.xcd_p', 'direct_p', 'xquad.xpark_dp', grid(6.54), FLIP_X),
            ('xdrive.xcouple_p', 'quad_p', 'xquad.xpark_qp', grid(13.08), FLIP_X),
            ('xdrive.xcouple_n', 'quad_n', 'xquad.xpark_qn', mirror(13.08), R0),
            ('xquad.xcd_n', 'direct_n', 'xquad.xpark_dn', mirror(6.54), R0)]
    for cap, net, park, x, side in arms:
        put(cap, net, x, arm_y, R180)
        put(park, net, x, arm_y - 1.0, side)
        wire('Metal4', x, track[net], x, arm_y)
        stack(x, track[net], 3, 4)
        stack(x, arm_y - 1.0, 1, 4)
    park_bias_y = pin('xquad.xpark_dp', 'bias')[1]
    for _, _, park, _, _ in arms:
        stack(pin(park, 'bias')[0], park_bias_y, 1, 3)
    wire('Metal3', -1.0, park_bias_y, pin('xquad.xpark_dn', 'bias')[0], park_bias_y)

    # gate driver
    base_y = pin('xdrive.xcouple_p', 'xdrive.base_p')[1]
    pair_y = base_y + 3.9
    vdd_y = base_y + 4.56
    put('xdrive.xpair_p', None, grid(13.08), pair_y)
    put('xdrive.xpair_n', None, mirror(13.08), pair_y, FLIP_X)
    for side, edge in (('p', -3.4), ('n', mirror(-2.8))):
        other = 'n' if side == 'p' else 'p'
        pair = 'xdrive.xpair_' + side
        base = 'xdrive.base_' + side
        drive = 'drive_' + other
        x = pin('xdrive.xcouple_' + side, base)[0]
        resistor_x = grid(8.74) if side == 'p' else mirror(8.74)
        load_x = grid(6.4) if side == 'p' else mirror(6.4)
        put('xdrive.xbase_' + side, base, resistor_x, base_y, FLIP_Y)
        put('xdrive.xload_' + other, 'vdd_cal', load_x, vdd_y)
        stack(x, base_y, 2, 4)
        stack(resistor_x, base_y, 1, 2)
        path('Metal2', [(resistor_x, base_y), (x, base_y), pin(pair, base)])
        stack(*pin(pair, base), 1, 2)
        for device in ('xdrive.xbase_' + side, 'xdrive.xload_' + other):
            stack(*pin(device, 'vdd_cal'), 1, 2)
        wire('Metal2', edge, vdd_y, resistor_x, vdd_y)
        stack(edge, vdd_y, 2, 4)

        # collector up to the gate arm capacitor, load beside it
        collector = pin(pair, drive)
        load = pin('xdrive.xload_' + other, drive)
        stack(*collector, 1, 2)
        stack(*load, 1, 2)
        arm = (collector[0], pair_y + 5.3)
        wire('Metal2', collector[0], collector[1], arm[0], arm[1])
        wire('Metal2', load[0], load[1], collector[0], load[1])
        stack(arm[0], arm[1], 2, 4)
        put('xquad.xcq_' + other, drive, arm[0], arm[1], R180)
    emitters = [pin('xdrive.xpair_p', 'xdrive.emitter'), pin('xdrive.xpair_n', 'xdrive.emitter')]
    for x, y in emitters:
        stack(x, y, 2, 3)
    wire('Metal3', emitters[0][0], pair_y, emitters[1][0], pair_y)
    stack(center, pair_y, 3, 4)

    # gate arm resistors and the two LO buses under the detector
    lo_y = pin('xquad.xcq_n', 'lo_n')[1]
    lo_p_y = lo_y + 1.2
    gate_bias_y = None
    for side, x, edge in (('n', grid(8.54), -4.0), ('p', mirror(8.54), mirror(-3.4))):
        name = 'xquad.xrq_' + side
        put(name, 'lo_' + side, x, lo_y, FLIP_Y)
        stack(x, lo_y, 1, 3 if side == 'n' else 2)
        gate_bias_y = pin(name, 'gate_bias')[1]
        stack(x, gate_bias_y, 1, 3)
        wire('Metal3', edge, gate_bias_y, x, gate_bias_y)
        stack(edge, gate_bias_y, 3, 4)
    stack(pin('xquad.xcq_n', 'lo_n')[0], lo_y, 3, 4)
    lo_p_x = pin('xquad.xcq_p', 'lo_p')[0]
    wire('Metal4', lo_p_x, lo_y, lo_p_x, lo_p_y)
    stack(lo_p_x, lo_p_y, 3, 4)
    rq_p_x = mirror(8.54)
    wire('Metal2', rq_p_x, lo_y, rq_p_x, lo_p_y, 0.3)
    stack(rq_p_x, lo_p_y, 2, 3)

    # detector quad, halves in common centroid, with its replica at the right
    quad_y = lo_p_y + 1.0
    top = quad_y + 8.0
    halves = ['xdetector.xquad_1#1', 'xdetector.xquad_2#1', 'xdetector.xquad_3#1', 'xdetector.xquad_4#1',
              'xdetector.xquad_4#2', 'xdetector.xquad_3#2', 'xdetector.xquad_2#2', 'xdetector.xquad_1#2']
    bus = {'lo_n': lo_y, 'lo_p': lo_p_y, 'rf_p': quad_y + 3.6, 'rf_n': quad_y + 4.8, 'if_p': quad_y + 6.0,
           'if_n': quad_y + 7.2}
    half_x = [grid(center - 6.74 + 1.81 * i) for i in range(8)]
    for i, name in enumerate(halves):
        put(name, None, half_x[i], quad_y)
        drain, gate, source = DEVICES[name.split('#')[0]][2].split()
        for net in (drain, gate, source):
            x, y = pin(name, net)
            stack(x, y, 1, 2)
            wire('Metal2', x, y, x, bus[net], 0.2)
            stack(x, bus[net], 2, 3)
    wire('Metal3', 8.54, lo_y, pin(halves[6], 'lo_n')[0], lo_y)
    wire('Metal3', pin(halves[0], 'lo_p')[0], lo_p_y, rq_p_x, lo_p_y)
    first, last = pin(halves[0], 'if_p')[0], pin(halves[7], 'if_p')[0]
    for net in ('if_p', 'if_n'):
        wire('Metal3', first, bus[net], last, bus[net])
    for net, x in (('if_p', grid(center - 1.81)), ('if_n', grid(center + 1.81))):
        stack(x, bus[net], 2, 3)
        wire('Metal2', x, bus[net], x, top, 0.2)
        group.exit(net, 'Metal2', x, top)

    # channel arm outputs up both sides to the detector sources, with their bias resistors on top
    rf_left = pin(halves[7], 'rf_p')[0]
    for side, cap, x in (('p', 'xquad.xcd_p', grid(6.54)), ('n', 'xquad.xcd_n', mirror(6.54))):
        net = 'rf_' + side
        y = pin(cap, net)[1]
        wire('Metal4', x, y, x, bus[net])
        stack(x, bus[net], 3, 4)
        put('xquad.xrd_' + side, net, x, bus[net])
        stack(x, bus[net], 1, 3)
        bias = pin('xquad.xrd_' + side, 'bias')
        stack(*bias, 1, 2)
        wire('Metal2', bias[0], bias[1], bias[0], top, 0.2)
        group.exit('bias', 'Metal2', bias[0], top)
    wire('Metal3', grid(6.54), bus['rf_p'], rf_left, bus['rf_p'])
    wire('Metal3', mirror(rf_left), bus['rf_n'], mirror(6.54), bus['rf_n'])

    replica = 'xdetector.xreplica'
    put(replica, None, grid(half_x[-1] + 1.83), quad_y)
    drain_x = pin(replica, 'gate_bias')[0]
    gate_y = quad_y - 0.345
    stack(drain_x, gate_y, 1, 2)
    wire('Metal2', drain_x, gate_y, drain_x, top, 0.2)
    group.exit('gate_bias', 'Metal2', drain_x, top)
    source = pin(replica, 'bias')
    stack(*source, 1, 2)
    wire('Metal2', source[0], source[1], source[0], top, 0.2)
    group.exit('bias', 'Metal2', source[0], top)
    for x in (half_x[0] - 2.0, 27.9):
        put('ptap', None, x, quad_y + 0.2)

    wire('Metal4', center, pair_y, center, top)
    group.exit('xdrive.emitter', 'Metal4', center, top)

    # Slow nets up the edges. A vss line runs between bias and the swap lines.
    for net, x, low in (('bias', -1.0, bias_y), ('vss', -1.6, bias_y), ('straight', -2.2, straight_y),
                        ('crossed', -2.8, crossed_y), ('vdd_cal', -3.4, vdd_y), ('gate_bias', -4.0, gate_bias_y),
                        ('vdd_cal', mirror(-2.8), vdd_y),
                        ('gate_bias', mirror(-3.4), gate_bias_y)):
        wire('Metal4', x, low, x, top)
        group.exit(net, 'Metal4', x, top)
    stack(-1.0, bias_y, 2, 4)
    stack(-1.0, park_bias_y, 3, 4)
    stack(-2.2, straight_y, 2, 4)
    stack(-2.8, crossed_y, 3, 4)

    part = Part(group.cell, [], group.exits)
    part.labels = group.labels
    return part


def make_part(drawing, item):
    if item == 'lo_group':
        return lo_group(drawing)
    if item == 'ptap':
        return ptap(drawing)
    if item.startswith('ntap:'):
        return ntap(drawing, item[5:])
    if item.startswith('hold:'):
        return hold(drawing, item[5:])
    path, _, half = item.partition('#')
    kind, size, nets = DEVICES[path]
    nets = nets.split()
    if kind in ('nmos', 'pmos'):
        w, l, fingers = microns(size[0]), microns(size[1]), size[2]
        if half:
            w, fingers = w / 2, max(1, fingers // 2)
        return mos(drawing, kind, w, l, fingers, nets)
    if kind in ('rppd', 'rsil', 'rhigh'):
        return resistor(drawing, kind, microns(size[0]), microns(size[1]), SEGMENTS.get(path, 1), nets)
    if kind == 'cmim':
        return mim(drawing, microns(size[0]), microns(size[1]), nets)
    return hbt(drawing, size[0], nets)


def slots(nets):
    """Track index of each net in a channel, with a free track on either side of a quiet net."""
    index = {}
    k = 0
    for net in nets:
        if net in index:
            continue
        if net in QUIET:
            k += 1
        index[net] = k
        k += 2 if net in QUIET else 1
    return index, k


def clearance(net, other):
    return 4 * PITCH if net in QUIET or other in QUIET else PITCH


def draw_rows(drawing, specs, cell, outside):
    """Places rows bottom-up in cell and wires them. Each net in outside gets a spine to the cell's top
    (+1) or bottom (-1) edge, or just past its last track (0), returned as a pin there, and the spines and
    Metal4 stubs are returned too."""
    drawing.target = cell
    rows = []
    columns = []
    for row in specs:
        items = row.split()
        columns.append(tuple(float(v) for v in items.pop(0)[1:].split(',')) if items[0].startswith('@') else None)
        rows.append([make_part(drawing, item) for item in items])

    # Channels: below each row for the pins that point down, above it for the rest
    channels = []
    for parts in rows:
        for direction in (-1, +1):
            nets = []
            for part in parts:
                for net, _, _, side in part.pins:
                    if side == direction and net not in nets:
                        nets.append(net)
            channels.append(nets)

    # Columns first, then rows bottom-up, each between its two channels
    offsets = []
    for r, parts in enumerate(rows):
        x = 0.0
        offsets.append([])
        for i, part in enumerate(parts):
            if part.bulk and offsets[r] and parts[i - 1].bulk and parts[i - 1].bulk != part.bulk:
                x += 2.5
            if columns[r]:
                pitch, first = columns[r]
                x = first + pitch * i - part.bbox.width() / 2
            dx = grid(x - part.bbox.left)
            offsets[r].append(dx)
            x += part.bbox.width() + GAP

    y = 0.0
    placed = []
    track_y = {}
    for r, parts in enumerate(rows):
        below, count = slots(channels[2 * r])
        y += 0.8
        for net, k in below.items():
            track_y[(2 * r, net)] = y + PITCH * (count - 1 - k)
        y = grid(y + PITCH * count + 0.6)
        placed.append([(part, dx, grid(y - part.bbox.bottom)) for part, dx in zip(parts, offsets[r])])
        y = grid(y + max(p.bbox.height() for p in parts) + 0.8)
        above, count = slots(channels[2 * r + 1])
        for net, k in above.items():
            track_y[(2 * r + 1, net)] = y + PITCH * k
        y += PITCH * count + 0.2
    top = grid(y + 0.4)

    # Devices and their own shapes
    stubs = []
    metal4 = []
    for r, row in enumerate(placed):
        wells = {}
        for part, dx, dy in row:
            cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(dx, dy)))
            for layer, (x1, y1, x2, y2) in part.extra:
                drawing.box(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
            for net, x, y in part.labels:
                drawing.label(net, x + dx, y + dy)
            for net, x, y1, y2 in part.metal4:
                metal4.append((net, x + dx, y1 + dy, y2 + dy))
            if part.bulk:
                b = part.bbox.moved(dx, dy)
                wells[part.bulk] = wells[part.bulk] + b if part.bulk in wells else b
            for net, layer, (px, py), side in part.pins:
                channel = 2 * r + (1 if side > 0 else 0)
                stubs.append((net, layer, grid(px + dx), grid(py + dy), channel))
        for b in wells.values():
            drawing.box('NWell', b.left - 0.31, b.bottom, b.right + 0.31, b.top)

    # Stubs from each pin straight to its track
    stub_x = {}
    for net, layer, x, y0, channel in stubs:
        ty = track_y[(channel, net)]
        if layer == 'Metal1':
            drawing.via('Via1', x, y0)
            layer = 'Metal2'
        drawing.wire(layer, x, y0, x, ty, 0.2)
        drawing.via('Via2' if layer == 'Metal2' else 'Via3', x, ty)
        if layer == 'Metal4':
            metal4.append((net, x, min(y0, ty), max(y0, ty)))
        stub_x.setdefault((channel, net), []).append(x)

    # Spines join the tracks of one net on Metal4. Each goes up through one of its own stubs, or a few
    # tracks beside one, where no other Metal4 comes near, else to the left of the rows.
    appears = {}
    for (channel, net) in track_y:
        appears.setdefault(net, []).append(channel)
    spined = sorted(n for n in appears if len(appears[n]) > 1 or n in outside)
    spine_x = {}
    spine_y = {}
    left = 0
    # Quiet nets that find no room among the rows run at the left, with the vss spine between them and
    # the logic spines further out.
    spined.sort(key=lambda n: (n in LOGIC, n == 'vss'))
    edge = max(dx + part.bbox.right for row in placed for part, dx, _ in row)
    right = 0
    for net in spined:
        ys = [track_y[(c, net)] for c in appears[net]]
        low, high = min(ys), max(ys)
        if outside.get(net) == 0:
            high += 0.6
        elif outside.get(net) == 1:
            high = top
        elif outside.get(net) == -1:
            low = 0.0
        spine_y[net] = (low, high)
        xs = sorted({x for c in appears[net] for x in stub_x[(c, net)]})
        middle = (xs[0] + xs[-1]) / 2
        candidates = [(abs(k), abs(x - middle), grid(x + PITCH * k)) for x in xs for k in range(-4, 5)]
        shield = net == 'vss' and left > 0
        if net in RIGHT:
            right += 1
            spine_x[net] = edge + PITCH * right
            metal4.append((net, spine_x[net], low, high))
            continue
        for _, _, x in [] if net in LOGIC or shield else sorted(candidates):
            if all(other == net or abs(x - ox) >= clearance(net, other) or oy2 + 0.6 <= low or oy1 - 0.6 >= high
                   for other, ox, oy1, oy2 in metal4):
                break
        else:
            left += 1 if net in QUIET else 0
            x = SPINE_X - PITCH * left
            left += 2 if net in QUIET else 1
        spine_x[net] = x
        metal4.append((net, x, low, high))

    # Tracks and spines
    reach = {key: xs + ([spine_x[key[1]]] if key[1] in spine_x else []) for key, xs in stub_x.items()}
    partners = {net: pair.split() for pair in MATCHED for net in pair.split()}
    for (channel, net), ty in track_y.items():
        if net in spine_x:
            drawing.via('Via3', spine_x[net], ty)
        xs = [x for other in partners.get(net, [net]) for x in reach.get((channel, other), [])]
        low, high = min(xs), max(xs)
        if high - low < 0.3:
            low, high = low - 0.15, high + 0.15
        drawing.wire('Metal3', low, ty, high, ty)
    for net, x in spine_x.items():
        low, high = spine_y[net]
        drawing.wire('Metal4', x, low, x, high)
    drawing.target = drawing.top
    pins = [(net, 'Metal4', (spine_x[net], spine_y[net][0 if side < 0 else 1]), side or 1)
            for net, side in outside.items() if net in spine_x]
    return pins, metal4


def hold(drawing, side):
    """Hold A drawn once. Hold B is its mirror image, with its outside nets renamed."""
    if 'hold' not in drawing.parts:
        cell = drawing.layout.create_cell('hold')
        drawing.parts['hold'] = (cell, draw_rows(drawing, HOLD, cell, HOLD_OUTSIDE)[0])
    cell, pins = drawing.parts['hold']
    if side == 'a':
        part = Part(cell, [], pins)
    else:
        image = drawing.layout.create_cell('hold_b')
        image.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90)))
        rename = {'held_a': 'held_b', 'hold_a': 'hold_b'}
        part = Part(image, [], [(rename.get(net, net), layer, (-x, y), way) for net, layer, (x, y), way in pins])
    # Spines of the core keep four pitches clear of the whole hold, not only of its Metal4.
    box = part.bbox
    part.metal4 = [('hold', grid(box.left + PITCH * k), box.bottom, box.top)
                   for k in range(-4, int(box.width() / PITCH) + 5)]
    return part


def draw():
    drawing = Drawing()
    outside = {net: 0 for net in PORTS + PROBED}
    pins, _ = draw_rows(drawing, ROWS, drawing.top, outside)
    for net, _, (x, y), _ in pins:
        drawing.label(net, x, y)
    return drawing


def main():
    drawing = draw()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    print('wrote %s, %.1f x %.1f um' % (GDS, drawing.top.dbbox().width(), drawing.top.dbbox().height()))


if __name__ == '__main__':
    main()
