//! Minimal complex arithmetic and two-port ABCD algebra for the line model and the
//! sizing hand analysis (no external crate needed for a dozen operations).
use std::ops::{Add, Div, Mul, Neg, Sub};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct C64 {
    pub re: f64,
    pub im: f64,
}

pub const J: C64 = C64 { re: 0.0, im: 1.0 };
pub const ONE: C64 = C64 { re: 1.0, im: 0.0 };
pub const ZERO: C64 = C64 { re: 0.0, im: 0.0 };

pub fn c(re: f64, im: f64) -> C64 {
    C64 { re, im }
}
pub fn r(re: f64) -> C64 {
    C64 { re, im: 0.0 }
}

impl C64 {
    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
    pub fn conj(self) -> C64 {
        c(self.re, -self.im)
    }
    pub fn inv(self) -> C64 {
        let d = self.re * self.re + self.im * self.im;
        c(self.re / d, -self.im / d)
    }
    pub fn scale(self, k: f64) -> C64 {
        c(self.re * k, self.im * k)
    }
    pub fn exp(self) -> C64 {
        let m = self.re.exp();
        c(m * self.im.cos(), m * self.im.sin())
    }
    /// Principal square root (re >= 0).
    pub fn sqrt(self) -> C64 {
        let m = self.abs().sqrt();
        let a = self.arg() / 2.0;
        c(m * a.cos(), m * a.sin())
    }
    pub fn sinh(self) -> C64 {
        (self.exp() - (-self).exp()).scale(0.5)
    }
    pub fn cosh(self) -> C64 {
        (self.exp() + (-self).exp()).scale(0.5)
    }
    /// tanh written through exp(-2z) so large real parts do not overflow.
    pub fn tanh(self) -> C64 {
        if self.re >= 0.0 {
            let e = (self.scale(-2.0)).exp();
            (ONE - e) / (ONE + e)
        } else {
            -((-self).tanh())
        }
    }
    pub fn coth(self) -> C64 {
        self.tanh().inv()
    }
}

impl Add for C64 {
    type Output = C64;
    fn add(self, o: C64) -> C64 {
        c(self.re + o.re, self.im + o.im)
    }
}
impl Sub for C64 {
    type Output = C64;
    fn sub(self, o: C64) -> C64 {
        c(self.re - o.re, self.im - o.im)
    }
}
impl Mul for C64 {
    type Output = C64;
    fn mul(self, o: C64) -> C64 {
        c(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}
impl Div for C64 {
    type Output = C64;
    fn div(self, o: C64) -> C64 {
        self * o.inv()
    }
}
impl Neg for C64 {
    type Output = C64;
    fn neg(self) -> C64 {
        c(-self.re, -self.im)
    }
}

/// Two-port chain (ABCD) matrix.
#[derive(Debug, Clone, Copy)]
pub struct Abcd {
    pub a: C64,
    pub b: C64,
    pub c: C64,
    pub d: C64,
}

impl Abcd {
    pub fn series(z: C64) -> Abcd {
        Abcd {
            a: ONE,
            b: z,
            c: ZERO,
            d: ONE,
        }
    }
    pub fn shunt(y: C64) -> Abcd {
        Abcd {
            a: ONE,
            b: ZERO,
            c: y,
            d: ONE,
        }
    }
    /// Uniform line of characteristic impedance z0 and electrical length gamma*l.
    pub fn line(z0: C64, gl: C64) -> Abcd {
        let (ch, sh) = (gl.cosh(), gl.sinh());
        Abcd {
            a: ch,
            b: z0 * sh,
            c: sh / z0,
            d: ch,
        }
    }
    /// From two-port admittance parameters.
    pub fn from_y(y11: C64, y12: C64, y21: C64, y22: C64) -> Abcd {
        let det = y11 * y22 - y12 * y21;
        Abcd {
            a: -(y22 / y21),
            b: -(y21.inv()),
            c: -(det / y21),
            d: -(y11 / y21),
        }
    }
    pub fn then(self, o: Abcd) -> Abcd {
        Abcd {
            a: self.a * o.a + self.b * o.c,
            b: self.a * o.b + self.b * o.d,
            c: self.c * o.a + self.d * o.c,
            d: self.c * o.b + self.d * o.d,
        }
    }
    /// Input impedance with load zl on port 2.
    pub fn zin(self, zl: C64) -> C64 {
        (self.a * zl + self.b) / (self.c * zl + self.d)
    }
    /// S-parameters referred to a real z0 on both ports: (s11, s12, s21, s22).
    pub fn s(self, z0: f64) -> (C64, C64, C64, C64) {
        let z = r(z0);
        let den = self.a + self.b / z + self.c * z + self.d;
        let s11 = (self.a + self.b / z - self.c * z - self.d) / den;
        let s12 = (self.a * self.d - self.b * self.c).scale(2.0) / den;
        let s21 = r(2.0) / den;
        let s22 = (-self.a + self.b / z - self.c * z + self.d) / den;
        (s11, s12, s21, s22)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn algebra() {
        let z = c(0.3, -1.7);
        assert!(((z * z.inv()) - ONE).abs() < 1e-12);
        assert!((z.sqrt() * z.sqrt() - z).abs() < 1e-12);
        let t = z.tanh();
        assert!((t - z.sinh() / z.cosh()).abs() < 1e-12);
        assert!((c(800.0, 1.0).tanh() - ONE).abs() < 1e-12);
    }

    #[test]
    fn matched_line_is_transparent() {
        // A 50 ohm lossless line between 50 ohm ports: |S21| = 1, S11 = 0.
        let (s11, _, s21, _) = Abcd::line(r(50.0), c(0.0, 0.7)).s(50.0);
        assert!(s11.abs() < 1e-12);
        assert!((s21.abs() - 1.0).abs() < 1e-12);
    }
}
