# dr_nlatch, N-form dual-rail latch
from ..circuit import Device, nform_frame, mirrored

FORM = "N"
INPUTS = ("D",)
OUTPUTS = ("Q",)
DRIVES = (1, 2, 4)
FUNCTION = {"Q": "D"}

SIZES = {
    1: {"pre": 0.42, "foot": 0.42, "en": 0.42, "hold": 0.42, "up": 0.64, "down": 0.42,
        "clk": 0.42, "keepx": 0.42, "keepn": 0.42,
        "norn": 0.42, "norp": 0.42, "hinv": 0.42, "net": 0.42},
}


def devices(drive):
    sizes = SIZES[drive]
    network = [Device("net_T", "n", "X_T", "D_T", "tail_T", sizes["net"])]
    return nform_frame("Q", sizes) + network + [mirrored(d) for d in network]


# Rows of the lower half, left to right. A name with "~" is drawn with drain and source exchanged,
# "." is an empty column. The upper half is the lower half turned about the centre, with _T and _F
# exchanged.
PLACEMENT = {
    1: {
        "n": "norn_T keepn_T~ . down_T clk_T en_T~ hold_T hinvn_T~ . foot_T~ net_T~",
        "p": "norpb_T norpa_T . up_T pre_T~ keepe_T keepx_T hinvp_T~",
        "columns": 13,
    },
}
