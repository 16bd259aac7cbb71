use super::net::Index;
use crate::geometry::Rect;

/// Largest grid that a closure judgement builds; past it the judgement is refused.
const MAX_CELLS: usize = 50_000_000;

/// Whether `shapes` close a loop around `inner`. The plane is cut at every shape edge, and the free
/// cells are flooded from inside `inner` with diagonal steps allowed, so that two shapes that
/// meet only at a corner leave the loop open, as does any gap of one grid step.
pub fn encloses(shapes: &[Rect], inner: &Rect) -> Result<bool, String> {
    let Some(bbox) = shapes.iter().copied().reduce(|a, b| a.union(&b)) else { return Ok(false) };
    let frame = bbox.union(inner).grow(1);
    let cuts = |pick: fn(&Rect) -> [i64; 2]| {
        let mut values: Vec<i64> = shapes.iter().chain([inner, &frame]).flat_map(pick).collect();
        values.sort_unstable();
        values.dedup();
        values
    };
    let xs = cuts(|rect| [rect.x0, rect.x1]);
    let ys = cuts(|rect| [rect.y0, rect.y1]);
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    if nx.saturating_mul(ny) > MAX_CELLS {
        return Err(format!("{nx} by {ny} cells, over the {MAX_CELLS} that a closure judgement builds"));
    }
    let at = |values: &[i64], value: i64| values.binary_search(&value).unwrap_or_else(|place| place);

    // BLOCKED CELLS
    let mut count = vec![0i32; (nx + 1) * (ny + 1)];
    for rect in shapes {
        let (i0, i1, j0, j1) = (at(&xs, rect.x0), at(&xs, rect.x1), at(&ys, rect.y0), at(&ys, rect.y1));
        if i0 == i1 || j0 == j1 {
            continue;
        }
        count[i0 * (ny + 1) + j0] += 1;
        count[i1 * (ny + 1) + j0] -= 1;
        count[i0 * (ny + 1) + j1] -= 1;
        count[i1 * (ny + 1) + j1] += 1;
    }
    for i in 0..=nx {
        for j in 1..=ny {
            count[i * (ny + 1) + j] += count[i * (ny + 1) + j - 1];
        }
    }
    for i in 1..=nx {
        for j in 0..=ny {
            count[i * (ny + 1) + j] += count[(i - 1) * (ny + 1) + j];
        }
    }
    let blocked = |i: usize, j: usize| count[i * (ny + 1) + j] > 0;

    // FLOOD FROM INSIDE
    let mut seen = vec![false; nx * ny];
    let mut queue = Vec::new();
    for i in at(&xs, inner.x0)..at(&xs, inner.x1) {
        for j in at(&ys, inner.y0)..at(&ys, inner.y1) {
            if !blocked(i, j) {
                seen[i * ny + j] = true;
                queue.push((i, j));
            }
        }
    }
    if queue.is_empty() {
        return Ok(false);
    }
    while let Some((i, j)) = queue.pop() {
        if i == 0 || j == 0 || i == nx - 1 || j == ny - 1 {
            return Ok(false);
        }
        for (di, dj) in [(-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 1), (1, -1), (1, 0), (1, 1)] {
            let (a, b) = ((i as i64 + di) as usize, (j as i64 + dj) as usize);
            if !seen[a * ny + b] && !blocked(a, b) {
                seen[a * ny + b] = true;
                queue.push((a, b));
            }
        }
    }
    Ok(true)
}

/// Whether the union of `cover` holds all of `rect`.
pub fn covered(rect: &Rect, cover: &[Rect], index: &Index) -> bool {
    let clips: Vec<Rect> = index.near(rect).into_iter().filter_map(|id| cover[id].intersection(rect)).collect();
    let mut xs: Vec<i64> = clips.iter().flat_map(|clip| [clip.x0, clip.x1]).chain([rect.x0, rect.x1]).collect();
    let mut ys: Vec<i64> = clips.iter().flat_map(|clip| [clip.y0, clip.y1]).chain([rect.y0, rect.y1]).collect();
    for values in [&mut xs, &mut ys] {
        values.sort_unstable();
        values.dedup();
    }
    xs.windows(2).all(|x| {
        ys.windows(2)
            .all(|y| clips.iter().any(|clip| clip.x0 <= x[0] && x[1] <= clip.x1 && clip.y0 <= y[0] && y[1] <= clip.y1))
    })
}

/// Whether any of `others` overlaps `rect` with some area.
pub fn overlaps_any(rect: &Rect, others: &[Rect], index: &Index) -> bool {
    index.near(rect).into_iter().any(|id| others[id].intersection(rect).is_some())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn frame(gap: i64) -> Vec<Rect> {
        vec![
            Rect::new(0, 0, 1000, 100),
            Rect::new(0, 900, 1000, 1000),
            Rect::new(0, 100, 100, 900),
            Rect::new(900, 100 + gap, 1000, 900),
        ]
    }

    #[test]
    fn closed_frame_encloses() {
        assert!(encloses(&frame(0), &Rect::new(300, 300, 700, 700)).unwrap());
    }

    #[test]
    fn one_grid_step_opens_it() {
        assert!(!encloses(&frame(5), &Rect::new(300, 300, 700, 700)).unwrap());
    }

    #[test]
    fn corner_contact_opens_it() {
        let mut shapes = frame(0);
        shapes[3] = Rect::new(1000, 100, 1100, 900);
        shapes[0] = Rect::new(0, 0, 1000, 100);
        assert!(!encloses(&shapes, &Rect::new(300, 300, 700, 700)).unwrap());
    }

    #[test]
    fn nothing_inside_a_frame_is_outside() {
        assert!(!encloses(&frame(0), &Rect::new(1200, 300, 1500, 700)).unwrap());
        assert!(!encloses(&[], &Rect::new(300, 300, 700, 700)).unwrap());
    }

    #[test]
    fn cover_is_exact() {
        let cover = [Rect::new(0, 0, 50, 100), Rect::new(50, 0, 100, 100)];
        let index = Index::new(&cover);
        assert!(covered(&Rect::new(10, 10, 90, 90), &cover, &index));
        let short = [Rect::new(0, 0, 50, 100), Rect::new(55, 0, 100, 100)];
        assert!(!covered(&Rect::new(10, 10, 90, 90), &short, &Index::new(&short)));
    }
}
