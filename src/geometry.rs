use std::fmt;

/// Kit manufacturing grid in nm.
pub const GRID: i64 = 5;

/// Rounds down to the grid.
pub fn snap_down(nm: i64) -> i64 {
    nm - nm.rem_euclid(GRID)
}

/// The grid point at or below the middle of `a` and `b`, which may fall between grid points.
pub fn middle(a: i64, b: i64) -> i64 {
    snap_down((a + b).div_euclid(2))
}

/// Half of `nm`, rounded up to the grid: what each side takes when a shape grows by `nm` about its centre.
pub fn half_up(nm: i64) -> i64 {
    (nm + 2 * GRID - 1).div_euclid(2 * GRID) * GRID
}

/// Axis-aligned rectangle in integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn center_x2(&self) -> (i64, i64) {
        (self.x0 + self.x1, self.y0 + self.y1)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// The area that both share, if any.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let (x0, y0) = (self.x0.max(other.x0), self.y0.max(other.y0));
        let (x1, y1) = (self.x1.min(other.x1), self.y1.min(other.y1));
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }

    /// Whether the point lies inside or on the edge.
    pub fn holds(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "({} {}) ({} {}) nm", self.x0, self.y0, self.x1, self.y1)
    }
}

/// Converts micrometres to nanometres on the kit grid, or says why not.
pub fn um_to_nm(value: f64, what: &str) -> Result<i64, String> {
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("{what} must be a positive length in um, got {value}"));
    }
    let nm = value * 1000.0;
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % GRID != 0 {
        return Err(format!("{what} of {value} um is off the {GRID} nm grid"));
    }
    Ok(rounded as i64)
}

/// Prints square nanometres as square micrometres with no trailing zeros.
pub fn nm2_to_um2(nm2: i64) -> String {
    decimal(nm2, 6)
}

/// Prints nanometres as micrometres with no trailing zeros.
pub fn nm_to_um(nm: i64) -> String {
    decimal(nm, 3)
}

/// `value` divided by 10 to the `digits`, exactly, with no trailing zeros.
fn decimal(value: i64, digits: usize) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let scale = 10_i64.pow(digits as u32);
    let (whole, fraction) = (value.abs() / scale, value.abs() % scale);
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:0digits$}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn middle_takes_the_grid_point_below() {
        assert_eq!(middle(0, 14_365), 7_180);
        assert_eq!(middle(0, 14_370), 7_185);
        assert_eq!(middle(-15, 0), -10);
        assert_eq!(middle(-10, 0), -5);
        assert_eq!(middle(14_365, 0), 7_180);
    }

    #[test]
    fn decimals_are_exact() {
        assert_eq!(nm_to_um(265), "0.265");
        assert_eq!(nm_to_um(-1_500), "-1.5");
        assert_eq!(nm_to_um(20_000), "20");
        assert_eq!(nm2_to_um2(58_800), "0.0588");
        assert_eq!(nm2_to_um2(111_300), "0.1113");
        assert_eq!(nm2_to_um2(25), "0.000025");
        assert_eq!(nm2_to_um2(4_000_000), "4");
    }

    #[test]
    fn intersection_needs_area() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(a.intersection(&Rect::new(5, 5, 20, 20)), Some(Rect::new(5, 5, 10, 10)));
        assert_eq!(Rect::new(5, 5, 20, 20).intersection(&a), Some(Rect::new(5, 5, 10, 10)));
        assert_eq!(a.intersection(&Rect::new(10, 0, 20, 10)), None, "a shared edge has no area");
        assert_eq!(a.intersection(&Rect::new(15, 0, 20, 10)), None);
    }

    #[test]
    fn edges_hold_their_points() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(a.holds(10, 5) && a.holds(0, 0));
        assert!(!a.holds(11, 5) && !a.holds(5, -1));
    }
}
