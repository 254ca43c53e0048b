#!/usr/bin/env python3
"""Generator of the xschem views of `ref`, the sub-1 V Banba current reference with a 5-bit trim:
blocks/ref/ref.sch (schematic) and blocks/ref/ref.sym (symbol). Plain Python, standard library only.

    python3 blocks/ref/ref_sch.py          # writes both files beside this script, from any folder

The device table below is the block: one line per device (instance name, kit symbol, nets in the symbol's
pin order, sizes), grouped by function: core, op-amp, bias, start-up, trim mirror, dump follower, summing node
and fold, outputs (docs/ref/design-notes.md). xschem's netlist of ref.sch (`make ref`: hoard_bias.xschem,
design review DR7, `set top_is_subckt 1`) gives one device line for each entry, in this order. ref.sch and
ref.sym are generated: edit this script, not them, and run it again (`make ref-schematic`).

Drawing: each device pin gets a short wire to a lab_pin label carrying its net; devices sit on a grid, one
block per group with a one-line title. Kit pin boxes (sg13g2_pr/*.sym): NMOS D (20,-30) G (-20,0) S (20,30)
B (20,0); PMOS D (20,30) G (-20,0) S (20,-30) B (20,0); npn13G2_5t C (20,-50) B (-40,0) E (20,50) S (50,50) T (70,0);
rppd P (0,-30) M (0,30), body node as the attribute body=; cap_cmim c0 (0,-30) c1 (0,30).
"""

from __future__ import annotations

from collections import namedtuple
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "ref"
HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\n"

# Kit symbols: pins in netlist order as (name, x, y, side the label goes to), and the model name.
Kind = namedtuple("Kind", "sym model pins")
NMOS = Kind("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos",
            (("D", 20, -30, "up"), ("G", -20, 0, "left"), ("S", 20, 30, "down"), ("B", 20, 0, "right")))
PMOS = Kind("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos",
            (("D", 20, 30, "down"), ("G", -20, 0, "left"), ("S", 20, -30, "up"), ("B", 20, 0, "right")))
NPN = Kind("sg13g2_pr/npn13G2_5t.sym", "npn13G2_5t",
           (("C", 20, -50, "up"), ("B", -40, 0, "left"), ("E", 20, 50, "down"), ("S", 50, 50, "down"),
            ("T", 70, 0, "right")))
RPPD = Kind("sg13g2_pr/rppd.sym", "rppd", (("P", 0, -30, "up"), ("M", 0, 30, "down")))  # 3rd net: body=
CMIM = Kind("sg13g2_pr/cap_cmim.sym", "cap_cmim", (("c0", 0, -30, "up"), ("c1", 0, 30, "down")))

Group = namedtuple("Group", "key title devices")
ROW = None  # in a group's device list: start a new row of the drawing

TITLE = "ref -- sub-1 V Banba current reference with 5-bit trim (iref = 8 units, iref2 = 4, iref4 = 2)"
# (port, xschem pin symbol), in .subckt order; sim_pinnumber is the position in this list
PORTS = (("iref", "opin"), ("iref2", "opin"), ("iref4", "opin"),
         ("trim0", "ipin"), ("trim1", "ipin"), ("trim2", "ipin"), ("trim3", "ipin"), ("trim4", "ipin"),
         ("vdd", "iopin"), ("vss", "iopin"))
SUPPLY = "supply vdd 1.2 V, vss ground; IHP SG13G2 sg13_lv MOS, npn13G2 (thermal node to vss), rppd, cap_cmim"

# ---------------------------------------------------------------------------------------------------------
# Device table: (instance name, kind, nets in pin order, sizes). The netlist name is X + instance name.
# ---------------------------------------------------------------------------------------------------------
TABLE = [
    # --- core: PMOS mirror (95 units each leg), cascoded; diodes Q1 (8 npn13G2) and QN (64), each Nx=1 with its
    # thermal node at vss; R1 (4 rppd segments), R2a and R2b (35 each)
    Group('core', 'Banba core: P1/P2 mirror into Q1 (a) and R1 + QN (b); R2a, R2b from a, b to vss', [
        ('P1'      , PMOS, 'pa vgp vdd vdd'          , 'w=1u l=10u ng=1 m=95'),
        ('P1C'     , PMOS, 'a vcp pa vdd'            , 'w=1u l=2u ng=1 m=95'),
        ('P2'      , PMOS, 'pb vgp vdd vdd'          , 'w=1u l=10u ng=1 m=95'),
        ('P2C'     , PMOS, 'b vcp pb vdd'            , 'w=1u l=2u ng=1 m=95'),
        ROW,
        ('Q1_1'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_2'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_3'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_4'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_5'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_6'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_7'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ('Q1_8'    , NPN , 'a a vss vss vss'             , 'Nx=1'),
        ROW,
        ('QN_1'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_2'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_3'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_4'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_5'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_6'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_7'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_8'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_9'    , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_10'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_11'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_12'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_13'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_14'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_15'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_16'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_17'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_18'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_19'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_20'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_21'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_22'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_23'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_24'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_25'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_26'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_27'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_28'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_29'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_30'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_31'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_32'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_33'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_34'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_35'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_36'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_37'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_38'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_39'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_40'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_41'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_42'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_43'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_44'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_45'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_46'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_47'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_48'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_49'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_50'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_51'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_52'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_53'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_54'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_55'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_56'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_57'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_58'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_59'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_60'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_61'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_62'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_63'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ('QN_64'   , NPN , 'c c vss vss vss'             , 'Nx=1'),
        ROW,
        ('R1_1'    , RPPD, 'b r1n1 vss'              , 'w=0.5u l=12.65u m=1 b=0'),
        ('R1_2'    , RPPD, 'r1n1 r1n2 vss'           , 'w=0.5u l=12.65u m=1 b=0'),
        ('R1_3'    , RPPD, 'r1n2 r1n3 vss'           , 'w=0.5u l=12.65u m=1 b=0'),
        ('R1_4'    , RPPD, 'r1n3 c vss'              , 'w=0.5u l=12.65u m=1 b=0'),
        ROW,
        ('R2a_1'   , RPPD, 'a r2an1 vss'             , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_2'   , RPPD, 'r2an1 r2an2 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_3'   , RPPD, 'r2an2 r2an3 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_4'   , RPPD, 'r2an3 r2an4 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_5'   , RPPD, 'r2an4 r2an5 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_6'   , RPPD, 'r2an5 r2an6 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_7'   , RPPD, 'r2an6 r2an7 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_8'   , RPPD, 'r2an7 r2an8 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_9'   , RPPD, 'r2an8 r2an9 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_10'  , RPPD, 'r2an9 r2an10 vss'        , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_11'  , RPPD, 'r2an10 r2an11 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_12'  , RPPD, 'r2an11 r2an12 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_13'  , RPPD, 'r2an12 r2an13 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_14'  , RPPD, 'r2an13 r2an14 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_15'  , RPPD, 'r2an14 r2an15 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_16'  , RPPD, 'r2an15 r2an16 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_17'  , RPPD, 'r2an16 r2an17 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_18'  , RPPD, 'r2an17 r2an18 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_19'  , RPPD, 'r2an18 r2an19 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_20'  , RPPD, 'r2an19 r2an20 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_21'  , RPPD, 'r2an20 r2an21 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_22'  , RPPD, 'r2an21 r2an22 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_23'  , RPPD, 'r2an22 r2an23 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_24'  , RPPD, 'r2an23 r2an24 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_25'  , RPPD, 'r2an24 r2an25 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_26'  , RPPD, 'r2an25 r2an26 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_27'  , RPPD, 'r2an26 r2an27 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_28'  , RPPD, 'r2an27 r2an28 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_29'  , RPPD, 'r2an28 r2an29 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_30'  , RPPD, 'r2an29 r2an30 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_31'  , RPPD, 'r2an30 r2an31 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_32'  , RPPD, 'r2an31 r2an32 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_33'  , RPPD, 'r2an32 r2an33 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_34'  , RPPD, 'r2an33 r2an34 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2a_35'  , RPPD, 'r2an34 vss vss'          , 'w=0.5u l=12.65u m=1 b=0'),
        ROW,
        ('R2b_1'   , RPPD, 'b r2bn1 vss'             , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_2'   , RPPD, 'r2bn1 r2bn2 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_3'   , RPPD, 'r2bn2 r2bn3 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_4'   , RPPD, 'r2bn3 r2bn4 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_5'   , RPPD, 'r2bn4 r2bn5 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_6'   , RPPD, 'r2bn5 r2bn6 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_7'   , RPPD, 'r2bn6 r2bn7 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_8'   , RPPD, 'r2bn7 r2bn8 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_9'   , RPPD, 'r2bn8 r2bn9 vss'         , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_10'  , RPPD, 'r2bn9 r2bn10 vss'        , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_11'  , RPPD, 'r2bn10 r2bn11 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_12'  , RPPD, 'r2bn11 r2bn12 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_13'  , RPPD, 'r2bn12 r2bn13 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_14'  , RPPD, 'r2bn13 r2bn14 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_15'  , RPPD, 'r2bn14 r2bn15 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_16'  , RPPD, 'r2bn15 r2bn16 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_17'  , RPPD, 'r2bn16 r2bn17 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_18'  , RPPD, 'r2bn17 r2bn18 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_19'  , RPPD, 'r2bn18 r2bn19 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_20'  , RPPD, 'r2bn19 r2bn20 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_21'  , RPPD, 'r2bn20 r2bn21 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_22'  , RPPD, 'r2bn21 r2bn22 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_23'  , RPPD, 'r2bn22 r2bn23 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_24'  , RPPD, 'r2bn23 r2bn24 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_25'  , RPPD, 'r2bn24 r2bn25 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_26'  , RPPD, 'r2bn25 r2bn26 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_27'  , RPPD, 'r2bn26 r2bn27 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_28'  , RPPD, 'r2bn27 r2bn28 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_29'  , RPPD, 'r2bn28 r2bn29 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_30'  , RPPD, 'r2bn29 r2bn30 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_31'  , RPPD, 'r2bn30 r2bn31 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_32'  , RPPD, 'r2bn31 r2bn32 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_33'  , RPPD, 'r2bn32 r2bn33 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_34'  , RPPD, 'r2bn33 r2bn34 vss'       , 'w=0.5u l=12.65u m=1 b=0'),
        ('R2b_35'  , RPPD, 'r2bn34 vss vss'          , 'w=0.5u l=12.65u m=1 b=0'),
    ]),
    # --- op-amp: NMOS pair (b on the diode side), PMOS mirror load, tail mirrored from vbn and limited by NTL
    Group('op-amp', 'Op-amp: holds a = b and drives the mirror gate vgp', [
        ('NI1'     , NMOS, 'o1 b ot vss'             , 'w=20u l=10u ng=1 m=1'),
        ('NI2'     , NMOS, 'vgp a ot vss'            , 'w=20u l=10u ng=1 m=1'),
        ('PL1'     , PMOS, 'o1 o1 vdd vdd'           , 'w=8u l=8u ng=1 m=1'),
        ('PL2'     , PMOS, 'vgp o1 vdd vdd'          , 'w=8u l=8u ng=1 m=1'),
        ('NT'      , NMOS, 'ot vbn nt vss'           , 'w=1u l=4u ng=1 m=2'),
        ('NTL'     , NMOS, 'nt vdd vss vss'          , 'w=0.5u l=10u ng=1 m=1'),
    ]),
    # --- bias: a copy of the core (10 units) into the NMOS diode vbn; cascode gate diodes vcp, vcp2, vcn
    Group('bias', 'Bias: a copy of the core current makes vbn and the cascode gates vcp, vcp2, vcn', [
        ('PB'      , PMOS, 'vbn vgp vdd vdd'         , 'w=1u l=10u ng=1 m=10'),
        ('NB'      , NMOS, 'vbn vbn vss vss'         , 'w=1u l=4u ng=1 m=1'),
        ('NCB'     , NMOS, 'vcp vbn vss vss'         , 'w=1u l=4u ng=1 m=1'),
        ('PCB'     , PMOS, 'vcp vcp vdd vdd'         , 'w=0.5u l=2u ng=1 m=1'),
        ('NCB2'    , NMOS, 'vcp2 vbn vss vss'        , 'w=1u l=4u ng=1 m=1'),
        ('PCB2'    , PMOS, 'vcp2 vcp2 vdd vdd'       , 'w=0.5u l=6u ng=1 m=1'),
        ('PCN'     , PMOS, 'pcn vgp vdd vdd'         , 'w=1u l=10u ng=1 m=10'),
        ('PCNC'    , PMOS, 'vcn vcp pcn vdd'         , 'w=1u l=2u ng=1 m=10'),
        ('NCN'     , NMOS, 'vcn vcn vss vss'         , 'w=0.5u l=14u ng=1 m=1'),
    ]),
    # --- start-up: QS (4 units) senses QN's diode current (1/16 of it); while it is off, nsu is low and PSU pulls
    # vgp down
    Group('start-up', 'Start-up: XPSU pulls vgp down until QS sees current in QN', [
        ('QS_1'    , NPN , 'nsb c vss vss vss'           , 'Nx=1'),
        ('QS_2'    , NPN , 'nsb c vss vss vss'           , 'Nx=1'),
        ('QS_3'    , NPN , 'nsb c vss vss vss'           , 'Nx=1'),
        ('QS_4'    , NPN , 'nsb c vss vss vss'           , 'Nx=1'),
        ROW,
        ('PSD'     , PMOS, 'nsb nsb vdd vdd'         , 'w=1u l=10u ng=1 m=1'),
        ('PSM'     , PMOS, 'nsu nsb vdd vdd'         , 'w=1u l=10u ng=1 m=8'),
        ROW,
        ('NPD1'    , NMOS, 'nsu vdd npd1 vss'        , 'w=0.15u l=40u ng=1 m=1'),
        ('NPD2'    , NMOS, 'npd1 vdd npd2 vss'       , 'w=0.15u l=40u ng=1 m=1'),
        ('NPD3'    , NMOS, 'npd2 vdd npd3 vss'       , 'w=0.15u l=40u ng=1 m=1'),
        ('NPD4'    , NMOS, 'npd3 vdd vss vss'        , 'w=0.15u l=40u ng=1 m=1'),
        ('PSU'     , PMOS, 'vss nsu vgp vdd'         , 'w=1u l=1u ng=1 m=1'),
    ]),
    # --- trim mirror: fixed leg 82 units to the summing node s; legs of 1, 2, 4, 8, 16 units steered to s or to dmp
    Group('trim', 'Trim mirror: fixed leg (82 units) and legs of 1..16 units steered by trim0..4 to s or dmp', [
        ('PF'      , PMOS, 'pf vgp vdd vdd'          , 'w=1u l=10u ng=1 m=82'),
        ('PFC'     , PMOS, 's vcp pf vdd'            , 'w=1u l=2u ng=1 m=82'),
        ('PT0'     , PMOS, 'p0 vgp vdd vdd'          , 'w=1u l=10u ng=1 m=1'),
        ('PT0C'    , PMOS, 't0 vcp p0 vdd'           , 'w=1u l=2u ng=1 m=1'),
        ('PT1'     , PMOS, 'p1 vgp vdd vdd'          , 'w=1u l=10u ng=1 m=2'),
        ('PT1C'    , PMOS, 't1 vcp p1 vdd'           , 'w=1u l=2u ng=1 m=2'),
        ('PT2'     , PMOS, 'p2 vgp vdd vdd'          , 'w=1u l=10u ng=1 m=4'),
        ('PT2C'    , PMOS, 't2 vcp p2 vdd'           , 'w=1u l=2u ng=1 m=4'),
        ('PT3'     , PMOS, 'p3 vgp vdd vdd'          , 'w=1u l=10u ng=1 m=8'),
        ('PT3C'    , PMOS, 't3 vcp p3 vdd'           , 'w=1u l=2u ng=1 m=8'),
        ('PT4'     , PMOS, 'p4 vgp vdd vdd'          , 'w=1u l=10u ng=1 m=16'),
        ('PT4C'    , PMOS, 't4 vcp p4 vdd'           , 'w=1u l=2u ng=1 m=16'),
        ROW,
        ('SS0'     , NMOS, 't0 trim0 s vss'          , 'w=1u l=0.13u ng=1 m=1'),
        ('SD0'     , NMOS, 't0 trim0b dmp vss'       , 'w=1u l=0.13u ng=1 m=1'),
        ('SS1'     , NMOS, 't1 trim1 s vss'          , 'w=1u l=0.13u ng=1 m=1'),
        ('SD1'     , NMOS, 't1 trim1b dmp vss'       , 'w=1u l=0.13u ng=1 m=1'),
        ('SS2'     , NMOS, 't2 trim2 s vss'          , 'w=1u l=0.13u ng=1 m=1'),
        ('SD2'     , NMOS, 't2 trim2b dmp vss'       , 'w=1u l=0.13u ng=1 m=1'),
        ('SS3'     , NMOS, 't3 trim3 s vss'          , 'w=1u l=0.13u ng=1 m=1'),
        ('SD3'     , NMOS, 't3 trim3b dmp vss'       , 'w=1u l=0.13u ng=1 m=1'),
        ('SS4'     , NMOS, 't4 trim4 s vss'          , 'w=1u l=0.13u ng=1 m=1'),
        ('SD4'     , NMOS, 't4 trim4b dmp vss'       , 'w=1u l=0.13u ng=1 m=1'),
        ROW,
        ('IP0'     , PMOS, 'trim0b trim0 vdd vdd'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IN0'     , NMOS, 'trim0b trim0 vss vss'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IP1'     , PMOS, 'trim1b trim1 vdd vdd'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IN1'     , NMOS, 'trim1b trim1 vss vss'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IP2'     , PMOS, 'trim2b trim2 vdd vdd'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IN2'     , NMOS, 'trim2b trim2 vss vss'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IP3'     , PMOS, 'trim3b trim3 vdd vdd'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IN3'     , NMOS, 'trim3b trim3 vss vss'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IP4'     , PMOS, 'trim4b trim4 vdd vdd'    , 'w=0.3u l=0.13u ng=1 m=1'),
        ('IN4'     , NMOS, 'trim4b trim4 vss vss'    , 'w=0.3u l=0.13u ng=1 m=1'),
    ]),
    # --- dump held at the summing node's voltage: PMOS-input amplifier as a unity-gain follower of s, sinking the
    # steered-off current
    Group('dump', 'Dump follower: holds dmp at the voltage of s and sinks the steered-off current', [
        ('DP1'     , PMOS, 'dd1 s dt vdd'            , 'w=2u l=2u ng=1 m=1'),
        ('DP2'     , PMOS, 'dmp dmp dt vdd'          , 'w=2u l=2u ng=1 m=1'),
        ('DL1'     , NMOS, 'dd1 dd1 vss vss'         , 'w=1u l=4u ng=1 m=1'),
        ('DL2'     , NMOS, 'dmp dd1 vss vss'         , 'w=1u l=4u ng=1 m=1'),
        ROW,
        ('DT'      , PMOS, 'dt vgp vdd vdd'          , 'w=1u l=10u ng=1 m=40'),
        ('CD'      , CMIM, 'dmp vss'                 , 'w=15u l=15u m=1'),
    ]),
    # --- summing node: LV-cascoded NMOS diode; fold leg (1 : 1) into the PMOS output diode o
    Group('sum', 'Summing node s: cascoded NMOS diode; fold leg NF/NFC into the output diode o', [
        ('NS'      , NMOS, 'ns s vss vss'            , 'w=4u l=32u ng=1 m=4'),
        ('NSC'     , NMOS, 's vcn ns vss'            , 'w=8u l=2u ng=1 m=4'),
        ('NF'      , NMOS, 'nf s vss vss'            , 'w=4u l=32u ng=1 m=4'),
        ('NFC'     , NMOS, 'o vcn nf vss'            , 'w=8u l=2u ng=1 m=4'),
    ]),
    # --- outputs: PMOS units 10/20; diode 4 units (LV cascode), Iref 8 units, Iref/2 4, Iref/4 2
    Group('outputs', 'Outputs: PMOS mirror of o: iref (8 units), iref2 (4), iref4 (2)', [
        ('PO'      , PMOS, 'po o vdd vdd'            , 'w=10u l=20u ng=1 m=4'),
        ('POC'     , PMOS, 'o vcp2 po vdd'           , 'w=10u l=2u ng=1 m=4'),
        ROW,
        ('PR1'     , PMOS, 'pr1 o vdd vdd'           , 'w=10u l=20u ng=1 m=8'),
        ('PR1C'    , PMOS, 'iref vcp2 pr1 vdd'       , 'w=10u l=2u ng=1 m=8'),
        ('PR2'     , PMOS, 'pr2 o vdd vdd'           , 'w=10u l=20u ng=1 m=4'),
        ('PR2C'    , PMOS, 'iref2 vcp2 pr2 vdd'      , 'w=10u l=2u ng=1 m=4'),
        ('PR4'     , PMOS, 'pr4 o vdd vdd'           , 'w=10u l=20u ng=1 m=2'),
        ('PR4C'    , PMOS, 'iref4 vcp2 pr4 vdd'      , 'w=10u l=2u ng=1 m=2'),
    ]),
]

# ---------------------------------------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------------------------------------
PX, PY = 300, 280      # grid pitch of the devices
WRAP = 16              # devices per row at most
WIRE = {"up": 30, "down": 30, "left": 40, "right": 90}   # wire length from the pin to its label
# lab_pin.sym placement (rotation, flip) so that its text runs away from the device
LABEL = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}
STEP = {"up": (0, -1), "down": (0, 1), "left": (-1, 0), "right": (1, 0)}
PAGE = 5000            # width a line of groups may take before the next group goes below
GAP = 200              # space between groups


def rows(group: Group) -> list[list[tuple]]:
    out = [[]]
    for dev in group.devices:
        if dev is ROW:
            out.append([])
        else:
            if len(out[-1]) == WRAP:
                out.append([])
            out[-1].append(dev)
    return [r for r in out if r]


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(v: str) -> float:
    return float(v[:-1]) * SI[v[-1]] if v[-1] in SI else float(v)


def rppd_ohm(a: dict) -> str:
    """Nominal resistance by the kit symbol's own formula (its default `value`), shown as R=... on the
    drawing; xschem without a display would otherwise print the formula. Not in the simulation netlist."""
    w, l, b, m = (number(a[k]) for k in ("w", "l", "b", "m"))
    r = (70.0e-6 / w + 260.0 * ((b + 1) * l + (1.081 * (w + 6.0e-9) + 0.18e-6) * b) / (w + 6.0e-9)) / m
    return f"{r / 1e3:.4g}k" if r >= 1e3 else f"{r:.4g}"


def attributes(name: str, kind: Kind, nets: list[str], sizes: str) -> str:
    """The instance's attribute block, so that the kit symbol's format gives the device's netlist line."""
    a = dict(s.split("=", 1) for s in sizes.split())
    if kind is RPPD:
        lines = [f"name={name}", f"w={a['w']}", f"l={a['l']}", "model=rppd", f"body={nets[2]}",
                 "spiceprefix=X", f"b={a['b']}", f"m={a['m']}", f"value={rppd_ohm(a)}"]
    elif kind is NPN:
        lines = [f"name={name}", "model=npn13G2_5t", "spiceprefix=X", f"Nx={a['Nx']}"]
    elif kind is CMIM:
        lines = [f"name={name}", "model=cap_cmim", f"w={a['w']}", f"l={a['l']}", f"m={a['m']}",
                 "spiceprefix=X"]
    else:
        lines = [f"name={name}", f"l={a['l']}", f"w={a['w']}", f"ng={a['ng']}", f"m={a['m']}",
                 f"model={kind.model}", "spiceprefix=X"]
    return "{" + "\n".join(lines) + "\n}"


def check() -> None:
    names = set()
    for g in TABLE:
        for dev in g.devices:
            if dev is ROW:
                continue
            name, kind, nets, _ = dev
            n = len(kind.pins) + (1 if kind is RPPD else 0)
            if len(nets.split()) != n:
                raise SystemExit(f"ref_sch.py: {name} has {len(nets.split())} nets, its symbol {n}")
            if name in names:
                raise SystemExit(f"ref_sch.py: {name} twice in the table")
            names.add(name)


def schematic() -> str:
    out = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    text = lambda s, x, y, size: out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}\n")
    text("generated by blocks/ref/ref_sch.py from its device table: do not edit, edits go into that script",
         -600, -560, 0.4)
    text(TITLE, -600, -500, 0.8)
    text("ports (.subckt order): " + " ".join(p for p, _ in PORTS) + "        " + SUPPLY, -600, -420, 0.45)
    # ports: a column left of the groups
    for i, (port, sym) in enumerate(PORTS, 1):
        x, y = (-400, -120 + 40 * i) if sym != "opin" else (-240, -120 + 40 * i)
        out.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name=p{i} lab={port} sim_pinnumber={i}}}\n")
    nlab = 0
    x0, y0, line_h = 0, 0, 0
    for g in TABLE:
        rs = rows(g)
        w = max(len(r) for r in rs) * PX
        h = len(rs) * PY + 120
        if x0 > 0 and x0 + w > PAGE:
            x0, y0, line_h = 0, y0 + line_h + GAP, 0
        text(g.title, x0 - 60, y0 - 40, 0.5)
        for j, r in enumerate(rs):
            for i, (name, kind, nets, sizes) in enumerate(r):
                x, y = x0 + 100 + i * PX, y0 + 120 + j * PY
                net = nets.split()
                out.append(f"C {{{kind.sym}}} {x} {y} 0 0 {attributes(name, kind, net, sizes)}\n")
                for (pin, px, py, side), n in zip(kind.pins, net):
                    dx, dy = STEP[side]
                    ax, ay = x + px, y + py
                    bx, by = ax + dx * WIRE[side], ay + dy * WIRE[side]
                    out.append(f"N {ax} {ay} {bx} {by} {{lab={n}}}\n")
                    rot, flip = LABEL[side]
                    nlab += 1
                    out.append(f"C {{lab_pin.sym}} {bx} {by} {rot} {flip} "
                               f"{{name=l{nlab} sig_type=std_logic lab={n}}}\n")
        x0 += w + GAP
        line_h = max(line_h, h)
    return "".join(out)


def symbol() -> str:
    """A box: trim inputs on the left, current outputs on the right, vdd on top, vss at the bottom."""
    ins = [p for p, s in PORTS if s == "ipin"]
    outs = [p for p, s in PORTS if s == "opin"]
    hw, hh = 100, 20 * max(len(ins), len(outs)) + 40
    out = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           "V {}\n", "S {}\n", "E {}\n",
           f"L 4 {-hw} {-hh} {hw} {-hh} {{}}\n", f"L 4 {hw} {-hh} {hw} {hh} {{}}\n",
           f"L 4 {hw} {hh} {-hw} {hh} {{}}\n", f"L 4 {-hw} {hh} {-hw} {-hh} {{}}\n"]
    where = {}
    for k, p in enumerate(ins):
        where[p] = (-hw - 20, -40 * (len(ins) // 2) + 40 * k)
    for k, p in enumerate(outs):
        where[p] = (hw + 20, -40 * (len(outs) // 2) + 40 * k)
    where["vdd"], where["vss"] = (0, -hh - 20), (0, hh + 20)
    pins, texts = [], []
    for i, (p, s) in enumerate(PORTS, 1):
        x, y = where[p]
        d = {"ipin": "in", "opin": "out", "iopin": "inout"}[s]
        if x < 0:
            out.append(f"L 4 {x} {y} {-hw} {y} {{}}\n")
            texts.append(f"T {{{p}}} {-hw + 5} {y - 6} 0 0 0.2 0.2 {{}}\n")
        elif x > 0:
            out.append(f"L 4 {hw} {y} {x} {y} {{}}\n")
            texts.append(f"T {{{p}}} {hw - 5} {y - 6} 0 1 0.2 0.2 {{}}\n")
        elif y < 0:
            out.append(f"L 4 0 {y} 0 {-hh} {{}}\n")
            texts.append(f"T {{{p}}} 5 {-hh + 4} 0 0 0.2 0.2 {{}}\n")
        else:
            out.append(f"L 4 0 {hh} 0 {y} {{}}\n")
            texts.append(f"T {{{p}}} 5 {hh - 16} 0 0 0.2 0.2 {{}}\n")
        pins.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d} sim_pinnumber={i}}}\n")
    out += pins + texts
    out += ["T {@symname} 0 -20 0 0 0.35 0.35 {hcenter=true}\n", "T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}\n",
            "T {Banba reference, 5-bit trim} 0 40 0 0 0.18 0.18 {hcenter=true}\n"]
    return "".join(out)


def main() -> None:
    check()
    (HERE / f"{CELL}.sch").write_text(schematic())
    (HERE / f"{CELL}.sym").write_text(symbol())
    n = sum(1 for g in TABLE for d in g.devices if d is not ROW)
    print(f"ref_sch.py: wrote {HERE / CELL}.sch ({n} devices) and {HERE / CELL}.sym")


if __name__ == "__main__":
    main()
