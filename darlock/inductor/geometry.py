from dataclasses import dataclass


@dataclass(frozen=True)
class Geometry:
    """inductor3 as the PCell takes it, in um."""
    w_um: float
    s_um: float
    d_um: float
    turns: int

    def text(self):
        return f"w={self.w_um:g}u s={self.s_um:g}u d={self.d_um:g}u nr_r={self.turns}"

    def options(self):
        return f"--w {self.w_um:g} --s {self.s_um:g} --d {self.d_um:g} --turns {self.turns}"

    @property
    def d_out_um(self):
        # the PCell widens each turn by 2 (w + s) plus two 5 nm grid steps
        return self.d_um + 2 * self.turns * self.w_um + 2 * (self.turns - 1) * (self.s_um + 0.01)
