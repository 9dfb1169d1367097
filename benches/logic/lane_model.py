"""ctypes access to the lane model's word-stepping interface, and the steering and vote rules."""

import ctypes
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "model" / "libfukari_ami.so"

LINES = {"prbs7": 0, "silence": 1, "noise": 2, "payload": 3}


class ModelError(RuntimeError):
    pass


class Filter(ctypes.Structure):
    """fk_filter of model/fukari_lane.h."""
    _fields_ = [("kp", ctypes.c_int), ("ki", ctypes.c_int), ("integ_limit", ctypes.c_int),
                ("density_floor", ctypes.c_int), ("therm", ctypes.c_uint), ("sign", ctypes.c_uint),
                ("fraction", ctypes.c_int), ("pending", ctypes.c_int), ("fine", ctypes.c_int * 6),
                ("carry", ctypes.c_int * 5), ("carry_top", ctypes.c_int), ("sign_top", ctypes.c_int),
                ("integ", ctypes.c_int), ("slot", ctypes.c_int), ("vote_sum", ctypes.c_int),
                ("batch_votes", ctypes.c_int), ("word_transitions", ctypes.c_int * 3),
                ("batch_transitions", ctypes.c_int * 4), ("history", ctypes.c_int * 3),
                ("code", ctypes.c_int), ("moved", ctypes.c_int)]

    def snapshot(self):
        """Every field but the settings, as plain values."""
        return {name: (list(value) if isinstance(value, ctypes.Array) else value)
                for name, value in ((name, getattr(self, name)) for name, _ in self._fields_[4:])}


def load(path=None):
    path = Path(path or LIBRARY)
    if not path.is_file():
        raise ModelError(f"model library {path} is missing (make model)")
    library = ctypes.CDLL(str(path))
    library.fk_lane_open.restype = ctypes.c_void_p
    library.fk_lane_open.argtypes = [ctypes.c_char_p, ctypes.c_ulong, ctypes.c_char_p, ctypes.c_int]
    library.fk_lane_set.restype = ctypes.c_int
    library.fk_lane_set.argtypes = [ctypes.c_void_p, ctypes.c_char_p, ctypes.c_double]
    library.fk_lane_step.restype = ctypes.c_int
    library.fk_lane_step.argtypes = [ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint, ctypes.c_uint,
                                     ctypes.c_uint, ctypes.POINTER(ctypes.c_uint), ctypes.c_int,
                                     ctypes.POINTER(ctypes.c_uint), ctypes.POINTER(ctypes.c_uint)]
    library.fk_lane_sent.restype = ctypes.c_int
    library.fk_lane_sent.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_uint)]
    library.fk_lane_close.restype = None
    library.fk_lane_close.argtypes = [ctypes.c_void_p]
    library.fk_filter_update.restype = None
    library.fk_filter_update.argtypes = [ctypes.POINTER(Filter), ctypes.c_int, ctypes.c_int]
    return library


class Lane:
    """One model lane, stepped once per ck250 cycle."""

    def __init__(self, library, params, seed, **settings):
        self.library = library
        error = ctypes.create_string_buffer(512)
        handle = library.fk_lane_open(str(params).encode(), seed, error, len(error))
        if not handle:
            raise ModelError(f"fk_lane_open({params}): {error.value.decode(errors='replace')}")
        self.handle = handle
        self.trims = (ctypes.c_uint * 4)()
        self.data = ctypes.c_uint()
        self.edge = ctypes.c_uint()
        for name, value in settings.items():
            self.set(name, value)

    def set(self, name, value):
        if not self.handle:
            raise ModelError("lane set after it was closed")
        if name == "line" and isinstance(value, str):
            value = LINES[value]
        if self.library.fk_lane_set(self.handle, name.encode(), float(value)) != 0:
            raise ModelError(f"fk_lane_set({name}, {value}) refused")

    def step(self, pid_therm, pid_sign, pie_therm, pie_sign, trims, cal_en):
        if not self.handle:
            raise ModelError("lane stepped after it was closed")
        for index, trim in enumerate(trims):
            self.trims[index] = trim
        status = self.library.fk_lane_step(self.handle, pid_therm, pid_sign, pie_therm, pie_sign,
                                           self.trims, int(cal_en), ctypes.byref(self.data),
                                           ctypes.byref(self.edge))
        if status != 0:
            raise ModelError(f"fk_lane_step refused steering {pid_therm:04x}/{pid_sign} "
                             f"{pie_therm:04x}/{pie_sign}")
        return self.data.value & 0xFF, self.edge.value & 0xFF

    def sent(self):
        bits = ctypes.c_uint()
        if self.library.fk_lane_sent(self.handle, ctypes.byref(bits)) != 0:
            raise ModelError("fk_lane_sent failed")
        return bits.value & 0xFF

    def close(self):
        if self.handle:
            self.library.fk_lane_close(self.handle)
            self.handle = None


def filter_stream(library, kp, ki, integ_limit, density_floor, steps, code=0):
    """The filter's state after each (vote, transitions) update, by the model's own filter,
    from a code with no fraction and the rest cleared."""
    therm, sign = steering(code)
    state = Filter(kp, ki, integ_limit, density_floor, therm, sign)
    state.code = code
    out = []
    for vote, transitions in steps:
        library.fk_filter_update(ctypes.byref(state), vote, transitions)
        out.append(state.snapshot())
    return out


def steering(code):
    """Thermometer and {sq, si} for an interpolator code, by the README's quadrant table."""
    quadrant, step = divmod(code % 64, 16)
    cells = 16 - step if quadrant % 2 else step
    si = quadrant in (1, 2)
    sq = quadrant in (2, 3)
    return (1 << cells) - 1, int(si) | int(sq) << 1


def alexander(data, edge, last_bit):
    """Early and late votes and bad edges of one word pair, bit 0 first."""
    early = late = bad = 0
    prior = last_bit
    for i in range(8):
        bit = (data >> i) & 1
        sample = (edge >> i) & 1
        if prior != bit:
            if sample == prior:
                early += 1
            else:
                late += 1
        elif sample != bit:
            bad += 1
        prior = bit
    return early, late, bad


def response_updates(lane, settle=24):
    """Updates from presenting a steering change to the first returned word sampled with it.

    The lane must run at ppm 0 without jitter. The data code is scanned for one at which every
    transition votes early and 16 codes (half a UI) later every transition votes late; then the
    steering steps by those 16 codes, and the first returned word with a late vote was sampled
    with the new steering. None if no such code exists."""
    last = 0

    def present(code, steps):
        nonlocal last
        votes = []
        data_therm, data_sign = steering(code)
        edge_therm, edge_sign = steering(code + 16)
        for _ in range(steps):
            data, edge = lane.step(data_therm, data_sign, edge_therm, edge_sign, [0, 0, 0, 0], 0)
            votes.append(alexander(data, edge, last))
            last = data >> 7
        return votes

    def clean(votes, early):
        return all((e > 0 and l == 0) if early else (l > 0 and e == 0) for e, l, _ in votes)

    for code in range(0, 64, 2):
        if clean(present(code, settle)[settle // 3:], True) and clean(present(code + 16, settle)[settle // 3:], False):
            present(code, settle)
            for index, (_, late, _) in enumerate(present(code + 16, 8)):
                if late:
                    return index
            return None
    return None
