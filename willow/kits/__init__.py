# ------------------------------------------------------------------------------
# willow/kits/__init__.py
# Per-kit device names, layers and layout rules
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    generator: str          # Magic gencell name
    model: str              # SPICE subcircuit or model name
    polarity: str           # "n" or "p"
    min_w: int              # nm, smallest finger width the row layout is used for
    min_l: int              # nm, smallest length the row layout is used for
    max_w: int              # nm, widest single finger the generator is used for
    params: str = ""        # extra gencell parameters
    width_in_model: bool = False    # the subcircuit fixes w, so the instance gives only l


@dataclass(frozen=True)
class Capacitor:
    generator: str          # Magic gencell name
    model: str              # SPICE subcircuit name, top plate first
    min_size: int           # nm, smallest side the generator draws
    max_size: int           # nm, largest side the generator draws
    area_cap: float         # F per um2 of the model card at tt
    perimeter_cap: float    # F per um of perimeter of the model card at tt
    size_delta: int         # nm that the model card adds to each side
    bottom: str             # layer of the bottom plate
    top: str                # layer of the top plate
    mag_top_types: tuple    # .mag layers that carry the top plate metal
    tie_vias: tuple         # MagicCell via helpers from metal1 up to the bottom plate layer
    params: str = ""        # extra gencell parameters

    def unit_capacitance(self, w, l):
        """Model card capacitance of one unit of w x l nm at tt, in farads."""
        wc = (w + self.size_delta) / 1000.0
        lc = (l + self.size_delta) / 1000.0
        return self.area_cap * wc * lc + self.perimeter_cap * 2 * (wc + lc)


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    magicrc: str
    grid: int
    devices: dict
    layers: dict
    rules: dict
    spice_unit: str         # suffix of w and l in SPICE ("" means micrometres)
    gds: dict = None        # GDS (layer, datatype) of the layers that own checks read
    m1_mag_types: tuple = ("metal1",)   # .mag layers that carry metal1
    has_li: bool = False
    has_dnwell: bool = False
    model_libs: tuple = ()      # (library file, section) pairs; {corner} is the MOS corner
    spiceinit: str = ""         # the kit's .spiceinit, copied beside every deck

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device {kind!r}; it has {sorted(self.devices)}")
        return self.devices[kind]

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name!r}")
        return self.layers[name]

    def gds_layer(self, name):
        if not self.gds or name not in self.gds:
            raise KitError(f"kit {self.name} has no GDS layer {name!r}")
        return self.gds[name]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit {self.name} has no rule {name!r}")
        return self.rules[name]

    def snap(self, value):
        return (value + self.grid - 1) // self.grid * self.grid

    def on_grid(self, value):
        return value % self.grid == 0

    def spice_length(self, nm):
        um = nm / 1000.0
        return f"{um:g}{self.spice_unit}"


PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


# ------------------------------------------------------------------------------
# SKY130
# ------------------------------------------------------------------------------

SKY130 = Kit(
    name="sky130",
    signoff_kit="sky130",
    magicrc=f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc",
    grid=5,
    devices={
        # The kit allows l = 150 nm, but below 260 nm its generator puts every
        # other gate contact under the channel, which the row layout cannot route.
        "nmos": Device("sky130::sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8",
                       "n", min_w=420, min_l=260, max_w=20000,
                       params="viasrc 100 viadrn 100 viagate 100"),
        "pmos": Device("sky130::sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
                       "p", min_w=420, min_l=350, max_w=20000,
                       params="viasrc 100 viadrn 100 viagate 100"),
        # the kit has one subcircuit per width; 0.69 um is the narrowest
        # without the model's current-crowding term
        "resistor": Device("sky130::sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__res_xhigh_po_0p69",
                           "r", min_w=690, min_l=500, max_w=690, width_in_model=True,
                           params="m 1 nx 1 guard 0 snake 0 dummy 0 full_metal 1 vias 1"),
        # models_capacitors.spice: sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw),
        # with 2 fF/um2 and 0.15 um from parameters_cap_nom.spice
        "mim": Capacitor("sky130::sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1",
                         min_size=2000, max_size=30000, area_cap=2e-15, perimeter_cap=0.0,
                         size_delta=150, bottom="m3", top="m4",
                         mag_top_types=("metal4", "via3", "mimcapcontact"),
                         tie_vias=("via1", "via2")),
    },
    layers={
        "m1": "metal1", "via1": "via1", "m2": "metal2", "via2": "via2", "m3": "metal3",
        "m4": "metal4",
        "li": "locali", "mcon": "viali",
        "ptap": "psubdiff", "ptap_contact": "psubdiffcont",
        "ntap": "nsubdiff", "ntap_contact": "nsubdiffcont",
        "nwell": "nwell", "dnwell": "dnwell",
    },
    rules={
        # wiring
        "m1_space": 140,
        "via1_size": 260, "via1_m1_pad": 340, "via1_m2_pad": 380,
        "via2_size": 280, "via2_m2_pad": 380, "via2_m3_pad": 420,
        "track_width": 400, "track_space": 300,
        "column_width": 440, "column_space": 320,
        "stub_width": 230,
        # devices in a row
        "device_gap": 400, "row_margin": 600,
        # tap rings
        "tap_width": 500, "tap_contact": 170, "tap_li": 330, "tap_m1": 400,
        "ring_to_device": 800,
        "nwell_over_ntap": 180,
        # deep n-well pocket
        "nwell_ring_width": 2000, "nwell_over_dnwell": 400,
        "pocket_to_nwell": 800, "group_space": 3000,
        # resistor units
        "resistor_gap": 700, "resistor_pad": 400,
        # MiM arrays: top plate tracks and the spacing of unit plates; plates are
        # wider than 3 um, so metal4 keeps the wide spacing of met4.5b. The dummy
        # ring's metal3 keeps 1.4 um from the array's (capm.11 asks 1.34 um from a cap).
        "mim_track_width": 500, "mim_top_space": 400, "mim_cap_space": 1200,
        "mim_ring_gap": 1400,
    },
    spice_unit="",
    gds={
        "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
        "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
        "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
        "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
        "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
        "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5),
    },
    m1_mag_types=("metal1", "viali", "via1"),
    has_li=True,
    has_dnwell=True,
    model_libs=((f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice", "{corner}"),),
)


# ------------------------------------------------------------------------------
# SG13G2
# ------------------------------------------------------------------------------

SG13G2 = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    magicrc=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
    grid=5,
    devices={
        "nmos": Device("sg13g2::sg13_lv_nmos", "sg13_lv_nmos", "n",
                       min_w=150, min_l=130, max_w=20000, params="viasrc 0 viadrn 0 viagate 0 doports 0"),
        "pmos": Device("sg13g2::sg13_lv_pmos", "sg13_lv_pmos", "p",
                       min_w=150, min_l=130, max_w=20000, params="viasrc 0 viadrn 0 viagate 0 doports 0"),
        # contact bars break CntB.h1, and the generator's via1 pads are under
        # the Metal2 minimum area, so the ends stay on Metal1
        "resistor": Device("sg13g2::rppd", "rppd", "r", min_w=500, min_l=500, max_w=20000,
                           params="m 1 nx 1 guard 0 snake 0 dummy 0 bar 0 full_metal 1 vias 0 doports 0"),
        # capacitors_mod.lib: cmim_core CJ = cap_carea (1.5 fF/um2 in cap_typ of
        # cornerCAP.lib), CJSW = 40 aF/um. 'guard 1' would make it a cap_rfcmim, and
        # 'upcontact 1' gives each unit a TopMetal1 tap of its bottom plate.
        "mim": Capacitor("sg13g2::cap_cmim", "cap_cmim",
                         min_size=2000, max_size=30000, area_cap=1.5e-15, perimeter_cap=40e-18,
                         size_delta=0, bottom="m5", top="tm1",
                         mag_top_types=("metal6", "via5", "mimcapcontact"),
                         tie_vias=("via1", "via2", "via3", "via4"),
                         params="guard 0 upcontact 1 doports 0"),
    },
    layers={
        "m1": "metal1", "via1": "via1", "m2": "metal2", "via2": "via2", "m3": "metal3",
        "via3": "via3", "m4": "metal4", "via4": "via4", "m5": "metal5", "via5": "via5",
        "tm1": "metal6",
        "ptap": "psubdiff", "ptap_contact": "psubdiffcont",
        "ntap": "nsubdiff", "ntap_contact": "nsubdiffcont",
        "nwell": "nwell",
    },
    rules={
        # a via box is its cut plus 5 nm on each side
        "m1_space": 180,
        "via1_size": 200, "via1_m1_pad": 390, "via1_m2_pad": 390,
        "via2_size": 200, "via2_m2_pad": 390, "via2_m3_pad": 390,
        # cut spacing inside a via array (V1.b to V4.b)
        "via_cut_space": 220,
        "track_width": 400, "track_space": 400,
        "column_width": 440, "column_space": 400,
        "stub_width": 260,
        "device_gap": 500, "row_margin": 700,
        "tap_width": 600, "tap_contact": 160, "tap_m1": 460,
        "ring_to_device": 900,
        "nwell_over_ntap": 240,
        # the generator's end pads are 0.46 x 0.16 um, under the 0.09 um2 of M1.d
        "resistor_gap": 600, "resistor_pad": 400,
        "via3_size": 200, "via3_m3_pad": 390, "via3_m4_pad": 390,
        "via4_size": 200, "via4_m4_pad": 390, "via4_m5_pad": 390,
        # MiM arrays: TopMetal1 width and spacing set the tracks and the dummy ring gap
        "mim_track_width": 1640, "mim_top_space": 1640, "mim_cap_space": 600,
        "mim_ring_gap": 1640,
        # TopVia1: 0.42 um cuts, Metal5 over them by 0.1 um
        "via5_size": 620, "via5_m5_pad": 620, "via5_tm1_pad": 1640,
    },
    spice_unit="u",
    gds={
        "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0),
        "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
        "nwell": (31, 0), "pwell": (46, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
        "m5": (67, 0), "extblock": (111, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
        "topvia2": (133, 0), "topmetal2": (134, 0),
        "nsd_block": (7, 21), "pwell_block": (46, 21), "inductor": (27, 0),
        "m1_label": (8, 25), "m2_label": (10, 25), "m3_label": (30, 25),
    },
    m1_mag_types=("metal1", "ndiffc", "pdiffc", "polycont", "via1"),
    model_libs=((f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_{corner}"),
                (f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", "res_typ"),
                (f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib", "cap_typ")),
    spiceinit=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
)


KITS = {"sky130": SKY130, "sg13g2": SG13G2}


def get_kit(name):
    if isinstance(name, Kit):
        return name
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits are {', '.join(sorted(KITS))}")
    return KITS[name]
