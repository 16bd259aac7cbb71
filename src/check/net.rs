use std::collections::{BTreeMap, BTreeSet, HashMap};

use super::layout::Layout;
use crate::geometry::{nm_to_um, Rect};
use crate::tech::{Layer, DIFF, LI, LICON, MCON, MET1, MET2, MET3, POLY, TAP, VIA1, VIA2};

// GEOMETRY
/// Shapes that share an edge of some length, or overlap; a shared corner alone does not count.
pub fn touch(a: &Rect, b: &Rect) -> bool {
    let width = a.x1.min(b.x1) - a.x0.max(b.x0);
    let height = a.y1.min(b.y1) - a.y0.max(b.y0);
    width >= 0 && height >= 0 && (width > 0 || height > 0)
}

// SPATIAL INDEX
/// Rectangles binned on a square grid, for the candidates near a query.
pub struct Index {
    bin: i64,
    bins: HashMap<(i64, i64), Vec<usize>>,
}

impl Index {
    /// About 256 bins across the shapes' extent, and none smaller than 1 um.
    pub fn new(rects: &[Rect]) -> Index {
        let extent =
            rects.iter().copied().reduce(|a, b| a.union(&b)).map(|bbox| bbox.width().max(bbox.height())).unwrap_or(0);
        let mut index = Index { bin: (extent / 256).max(1000), bins: HashMap::new() };
        for (id, rect) in rects.iter().enumerate() {
            let (x0, y0, x1, y1) = index.span(rect);
            for i in x0..=x1 {
                for j in y0..=y1 {
                    index.bins.entry((i, j)).or_default().push(id);
                }
            }
        }
        index
    }

    fn span(&self, rect: &Rect) -> (i64, i64, i64, i64) {
        let bin = |value: i64| value.div_euclid(self.bin);
        (bin(rect.x0), bin(rect.y0), bin(rect.x1), bin(rect.y1))
    }

    /// Ids of the shapes whose bins meet those of `rect`, sorted and each once.
    pub fn near(&self, rect: &Rect) -> Vec<usize> {
        let (x0, y0, x1, y1) = self.span(rect);
        let mut ids = Vec::new();
        for i in x0..=x1 {
            for j in y0..=y1 {
                if let Some(bin) = self.bins.get(&(i, j)) {
                    ids.extend_from_slice(bin);
                }
            }
        }
        ids.sort_unstable();
        ids.dedup();
        ids
    }
}

// UNION-FIND
struct Sets {
    parent: Vec<usize>,
    size: Vec<usize>,
}

impl Sets {
    fn new(count: usize) -> Sets {
        Sets { parent: (0..count).collect(), size: vec![1; count] }
    }

    fn find(&mut self, id: usize) -> usize {
        let mut root = id;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut walk = id;
        while self.parent[walk] != root {
            let next = self.parent[walk];
            self.parent[walk] = root;
            walk = next;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a == b {
            return;
        }
        let (big, small) = if self.size[a] >= self.size[b] { (a, b) } else { (b, a) };
        self.parent[small] = big;
        self.size[big] += self.size[small];
    }
}

/// Groups of shapes in `rects` that touch, as a group number per shape.
pub fn touching_groups(rects: &[Rect]) -> Vec<usize> {
    let mut sets = Sets::new(rects.len());
    let index = Index::new(rects);
    for (id, rect) in rects.iter().enumerate() {
        for other in index.near(rect) {
            if other > id && touch(rect, &rects[other]) {
                sets.join(id, other);
            }
        }
    }
    let mut numbers = HashMap::new();
    (0..rects.len())
        .map(|id| {
            let root = sets.find(id);
            let next = numbers.len();
            *numbers.entry(root).or_insert(next)
        })
        .collect()
}

// FINGERS
/// One gate over a diffusion row: the poly inside the diffusion, its net, and the diffusion nets on
/// its two sides (left and right, or below and above in a turned row).
#[derive(Clone, Debug)]
pub struct Finger {
    pub gate: Rect,
    pub gate_net: usize,
    pub sides: [Option<usize>; 2],
    pub row: usize,
    pub turned: bool,
}

impl Finger {
    /// Position along the row.
    pub fn along(&self) -> i64 {
        if self.turned {
            self.gate.y0
        } else {
            self.gate.x0
        }
    }
}

/// Spans of a diffusion that poly crosses from one side to the other, along x; Err names a point
/// where the poly stops inside the diffusion.
fn upright_gates(diff: &Rect, polys: &[Rect]) -> Result<Vec<(i64, i64)>, (i64, i64)> {
    let mut xs: Vec<i64> = polys.iter().flat_map(|poly| [poly.x0, poly.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut spans: Vec<(i64, i64)> = Vec::new();
    for step in xs.windows(2) {
        let (a, b) = (step[0], step[1]);
        let mut cover: Vec<(i64, i64)> =
            polys.iter().filter(|poly| poly.x0 <= a && b <= poly.x1).map(|poly| (poly.y0, poly.y1)).collect();
        if cover.is_empty() {
            continue;
        }
        cover.sort_unstable();
        let mut reach = diff.y0;
        for (lo, hi) in cover {
            if lo > reach {
                break;
            }
            reach = reach.max(hi);
        }
        if reach < diff.y1 {
            return Err((a, reach));
        }
        match spans.last_mut() {
            Some(last) if last.1 == a => last.1 = b,
            _ => spans.push((a, b)),
        }
    }
    Ok(spans)
}

/// Diffusion drawn in pieces, as one rectangle per row: pieces of equal height that abut or
/// overlap along x are merged, then pieces of equal width along y. A row drawn in two pieces would
/// otherwise count its middle as two row ends.
fn merge_rows(rects: &[Rect]) -> Vec<Rect> {
    let along = |rects: Vec<Rect>, turned: bool| {
        let mut rects: Vec<Rect> = if turned { rects.iter().map(turn).collect() } else { rects };
        rects.sort_by_key(|rect| (rect.y0, rect.y1, rect.x0, rect.x1));
        let mut merged: Vec<Rect> = Vec::new();
        for rect in rects {
            match merged.last_mut() {
                Some(last) if last.y0 == rect.y0 && last.y1 == rect.y1 && rect.x0 <= last.x1 => {
                    last.x1 = last.x1.max(rect.x1)
                }
                _ => merged.push(rect),
            }
        }
        if turned {
            merged.iter().map(turn).collect()
        } else {
            merged
        }
    };
    along(along(rects.to_vec(), false), true)
}

fn turn(rect: &Rect) -> Rect {
    Rect::new(rect.y0, rect.x0, rect.y1, rect.x1)
}

/// Gate spans of one diffusion rectangle and whether they run along y.
fn gates_of(diff: &Rect, polys: &[Rect]) -> Result<(Vec<(i64, i64)>, bool), String> {
    if polys.is_empty() {
        return Ok((Vec::new(), false));
    }
    let whole = format!("poly covers all of the diffusion at ({} {}) um", nm_to_um(diff.x0), nm_to_um(diff.y0));
    match upright_gates(diff, polys) {
        Ok(spans) if spans == [(diff.x0, diff.x1)] => Err(whole),
        Ok(spans) => Ok((spans, false)),
        Err((x, y)) => {
            let turned: Vec<Rect> = polys.iter().map(turn).collect();
            match upright_gates(&turn(diff), &turned) {
                Ok(spans) if spans == [(diff.y0, diff.y1)] => Err(whole),
                Ok(spans) => Ok((spans, true)),
                Err(_) => Err(format!("poly stops inside the diffusion near ({} {}) um", nm_to_um(x), nm_to_um(y))),
            }
        }
    }
}

// NETS
/// A finger before the nets are known: its poly shape and its diffusion pieces.
struct Crossing {
    gate: Rect,
    poly: usize,
    pieces: [Option<usize>; 2],
    row: usize,
    turned: bool,
}

/// The connectivity of one flattened structure.
pub struct Netlist {
    /// Diffusion rectangles, which are the rows of the fingers.
    pub rows: Vec<Rect>,
    pub fingers: Vec<Finger>,
    /// Label texts of each net.
    pub names: Vec<BTreeSet<String>>,
    /// Net of each shape of the conducting layers, in the order of the layout.
    nets: BTreeMap<Layer, Vec<usize>>,
}

const CONDUCTORS: [Layer; 6] = [POLY, TAP, LI, MET1, MET2, MET3];

/// Cut layers and the layers that each joins.
const CUTS: [(Layer, &[Layer]); 4] =
    [(LICON, &[LI, POLY, TAP, DIFF]), (MCON, &[LI, MET1]), (VIA1, &[MET1, MET2]), (VIA2, &[MET2, MET3])];

impl Netlist {
    /// Joins the shapes into nets. Err lists what cannot be read as a transistor.
    pub fn build(layout: &Layout) -> Result<Netlist, Vec<String>> {
        // DIFFUSION CUT BY GATES
        let polys = layout.on(POLY);
        let poly_index = Index::new(polys);
        let rows = merge_rows(layout.on(DIFF));
        let mut pieces: Vec<Rect> = Vec::new();
        let mut crossings: Vec<Crossing> = Vec::new();
        let mut problems = Vec::new();
        for (row, diff) in rows.iter().enumerate() {
            let over: Vec<(usize, Rect)> = poly_index
                .near(diff)
                .into_iter()
                .filter_map(|id| polys[id].intersection(diff).map(|clip| (id, clip)))
                .collect();
            let clips: Vec<Rect> = over.iter().map(|(_, clip)| *clip).collect();
            let (spans, turned) = match gates_of(diff, &clips) {
                Ok(found) => found,
                Err(problem) => {
                    problems.push(problem);
                    continue;
                }
            };
            let (lo, hi) = if turned { (diff.y0, diff.y1) } else { (diff.x0, diff.x1) };
            let piece = |from: i64, to: i64| {
                if turned {
                    Rect::new(diff.x0, from, diff.x1, to)
                } else {
                    Rect::new(from, diff.y0, to, diff.y1)
                }
            };
            let mut start = lo;
            let mut before = None;
            for &(from, to) in &spans {
                if from > start {
                    before = Some(pieces.len());
                    pieces.push(piece(start, from));
                }
                let gate = piece(from, to);
                let after = (to < hi).then_some(pieces.len());
                if let Some((poly, _)) = over.iter().find(|(_, clip)| clip.intersection(&gate).is_some()) {
                    crossings.push(Crossing { gate, poly: *poly, pieces: [before, after], row, turned });
                }
                start = to;
                before = None;
            }
            if start < hi {
                pieces.push(piece(start, hi));
            }
        }
        if !problems.is_empty() {
            return Err(problems);
        }

        // SHAPES IN ONE NUMBERING
        let mut layers: Vec<(Layer, &[Rect])> = CONDUCTORS.iter().map(|&layer| (layer, layout.on(layer))).collect();
        layers.push((DIFF, &pieces));
        let mut offset = BTreeMap::new();
        let mut total = 0;
        for (layer, rects) in &layers {
            offset.insert(*layer, total);
            total += rects.len();
        }
        let indexes: BTreeMap<Layer, Index> = layers.iter().map(|(layer, rects)| (*layer, Index::new(rects))).collect();
        let shapes: BTreeMap<Layer, &[Rect]> = layers.iter().copied().collect();
        let mut sets = Sets::new(total);

        // SAME LAYER
        for (layer, rects) in &layers {
            let index = &indexes[layer];
            for (id, rect) in rects.iter().enumerate() {
                for other in index.near(rect) {
                    if other > id && touch(rect, &rects[other]) {
                        sets.join(offset[layer] + id, offset[layer] + other);
                    }
                }
            }
        }

        // CUTS
        for (cut, joined) in CUTS {
            for rect in layout.on(cut) {
                let mut first = None;
                for layer in joined {
                    for id in indexes[layer].near(rect) {
                        if rect.intersection(&shapes[layer][id]).is_some() {
                            let node = offset[layer] + id;
                            match first {
                                None => first = Some(node),
                                Some(first) => sets.join(first, node),
                            }
                        }
                    }
                }
            }
        }

        // NET NUMBERS
        let mut numbers: HashMap<usize, usize> = HashMap::new();
        let mut net_of = vec![0; total];
        for (id, net) in net_of.iter_mut().enumerate() {
            let root = sets.find(id);
            let next = numbers.len();
            *net = *numbers.entry(root).or_insert(next);
        }
        let nets: BTreeMap<Layer, Vec<usize>> = layers
            .iter()
            .map(|(layer, rects)| (*layer, net_of[offset[layer]..offset[layer] + rects.len()].to_vec()))
            .collect();

        // LABELS
        let mut names = vec![BTreeSet::new(); numbers.len()];
        for label in &layout.labels {
            let rects = shapes[&label.metal];
            let point = Rect::new(label.x, label.y, label.x, label.y);
            for id in indexes[&label.metal].near(&point) {
                if rects[id].holds(label.x, label.y) {
                    names[nets[&label.metal][id]].insert(label.text.clone());
                }
            }
        }

        let diff_nets = &nets[&DIFF];
        let fingers = crossings
            .into_iter()
            .map(|crossing| Finger {
                gate: crossing.gate,
                gate_net: nets[&POLY][crossing.poly],
                sides: crossing.pieces.map(|side| side.map(|piece| diff_nets[piece])),
                row: crossing.row,
                turned: crossing.turned,
            })
            .collect();
        Ok(Netlist { rows, fingers, names, nets })
    }

    /// Net of shape `id` of `layer`, one of the conducting layers.
    pub fn net(&self, layer: Layer, id: usize) -> usize {
        self.nets[&layer][id]
    }

    pub fn named(&self, net: usize, name: &str) -> bool {
        self.names[net].contains(name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_contact_does_not_touch() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(touch(&a, &Rect::new(10, 0, 20, 10)));
        assert!(touch(&a, &Rect::new(5, 5, 20, 20)));
        assert!(!touch(&a, &Rect::new(10, 10, 20, 20)));
        assert!(!touch(&a, &Rect::new(15, 0, 20, 10)));
    }

    #[test]
    fn row_in_pieces_is_one_row() {
        let pieces =
            [Rect::new(50, 0, 100, 40), Rect::new(0, 0, 50, 40), Rect::new(0, 40, 100, 60), Rect::new(0, 100, 10, 200)];
        let mut rows = merge_rows(&pieces);
        rows.sort_by_key(|row| row.y0);
        assert_eq!(rows, [Rect::new(0, 0, 100, 60), Rect::new(0, 100, 10, 200)]);
        let apart = [Rect::new(0, 0, 50, 40), Rect::new(55, 0, 100, 40), Rect::new(0, 45, 50, 60)];
        assert_eq!(merge_rows(&apart).len(), 3);
    }

    #[test]
    fn gates_split_the_diffusion() {
        let diff = Rect::new(0, 0, 100, 40);
        let polys = [Rect::new(20, 0, 30, 40), Rect::new(60, 0, 70, 20), Rect::new(60, 20, 70, 40)];
        assert_eq!(gates_of(&diff, &polys).unwrap(), (vec![(20, 30), (60, 70)], false));
        let turned: Vec<Rect> = polys.iter().map(turn).collect();
        assert_eq!(gates_of(&turn(&diff), &turned).unwrap(), (vec![(20, 30), (60, 70)], true));
        let err = gates_of(&diff, &[Rect::new(20, 0, 30, 35)]).unwrap_err();
        assert!(err.contains("stops inside"), "{err}");
        let err = gates_of(&diff, &[diff]).unwrap_err();
        assert!(err.contains("covers all"), "{err}");
    }
}
