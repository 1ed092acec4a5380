//! Lee router on li1 and met1, with negotiated congestion between nets

use std::cmp::Reverse;
use std::collections::{BTreeMap, BinaryHeap};

use crate::geom::Rect;
use crate::layout::grid::{Grid, Level};
use crate::tech::*;

/// Distances that the router keeps between shapes of different nets
#[derive(Clone, Copy, Debug)]
pub struct Spacing {
    pub li1: Nm,
    pub met1: Nm,
    pub mcon: Nm,
}

pub const RULES: Spacing = Spacing {
    li1: LI_SPACE,
    met1: MET1_SPACE,
    mcon: MCON_SPACE,
};

/// Step costs: met1 is cheaper along the rows, so long nets climb to it
#[derive(Clone, Copy, Debug)]
pub struct Costs {
    pub li1_step: u64,
    pub met1_step: u64,
    pub met1_turn_step: u64,
    pub via: u64,
}

pub const COSTS: Costs = Costs {
    li1_step: 30,
    met1_step: 20,
    met1_turn_step: 40,
    via: 60,
};

/// Rounds of rip-up and reroute before the router gives up, the cost added
/// to a contested node each round, and the ceiling of the sharing penalty
pub const ROUNDS: usize = 200;
const HISTORY_STEP: u64 = 10;
const PRESSURE_CAP: u64 = 100_000;

/// Notch fills of one net on one level in one round
pub const NOTCH_FILLS: usize = 200;

/// Clashes named in the error of a negotiation that did not converge
const SHOWN_CLASHES: usize = 12;

/// Counts that bound the router's work, so that a router fault or a
/// hopeless stick stops with an error instead of running on
#[derive(Clone, Copy, Debug)]
pub struct Bounds {
    /// Rounds of negotiation
    pub rounds: usize,
    /// Node expansions of one search; None takes the number of search
    /// states, since a search expands each state at most once
    pub expansions: Option<usize>,
    /// Notch fills of one net on one level in one round
    pub notch_fills: usize,
}

pub const BOUNDS: Bounds = Bounds {
    rounds: ROUNDS,
    expansions: None,
    notch_fills: NOTCH_FILLS,
};

const MET1_HALF: Nm = MET1_WIDTH / 2;
const PAD_HALF_X: Nm = MCON / 2 + MET1_ENCLOSE_MCON_END;
const PAD_HALF_Y: Nm = MCON / 2 + MET1_ENCLOSE_MCON;

/// Shapes on the routing layers, each with its net
#[derive(Clone, Debug, Default)]
pub struct Wiring {
    pub li1: Vec<(Rect, String)>,
    pub met1: Vec<(Rect, String)>,
    pub mcon: Vec<(Rect, String)>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct State {
    pub level: Level,
    pub column: usize,
    pub row: usize,
    /// met1 steps across and along since the via up, saturating at 2 and 3,
    /// so that the via down keeps ct.2 from it
    pub run_x: u8,
    pub run_y: u8,
}

pub fn li1_box(x: Nm, y: Nm) -> Rect {
    Rect::centred(x, y, LI_WIDTH, LI_WIDTH)
}

pub fn met1_box(x: Nm, y: Nm) -> Rect {
    Rect::new(x - MET1_HALF, y - MET1_HALF, x + MET1_HALF, y + MET1_HALF)
}

pub fn pad_box(x: Nm, y: Nm) -> Rect {
    Rect::new(x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)
}

pub fn mcon_box(x: Nm, y: Nm) -> Rect {
    Rect::centred(x, y, MCON, MCON)
}

fn conflicts(a: &Rect, b: &Rect, space: Nm) -> bool {
    a.touches(b) || a.too_close(b, space)
}

/// Nodes that a net's shapes forbid to every other net, on each level and for vias
#[derive(Clone, Debug)]
struct Halo {
    li1: Vec<bool>,
    met1: Vec<bool>,
    via: Vec<bool>,
}

/// A fill that joins two shapes of a net closer than the spacing rule, and
/// the net whose fixed shape or keep-out forbids it, if any
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Notch {
    pub level: Level,
    pub fill: Rect,
    pub blocked_by: Option<String>,
}

/// A fault of one round: what it is, and the nodes that grow dearer for it,
/// as (plane, node) with planes li1, met1 and via
#[derive(Clone, Debug)]
struct Clash {
    text: String,
    nodes: Vec<(usize, usize)>,
}

fn plane(level: Level) -> usize {
    match level {
        Level::Li1 => 0,
        Level::Met1 => 1,
    }
}

/// A rectangle's centre in um, for messages
fn centre(rect: &Rect) -> String {
    format!("({:.3}, {:.3})", (rect.x0 + rect.x1) as f64 / 2000.0, (rect.y0 + rect.y1) as f64 / 2000.0)
}

/// The first pair of shapes closer than the rule with no shape over the gap
fn first_notch(own: &[Rect], space: Nm) -> Option<(usize, usize)> {
    for (first, a) in own.iter().enumerate() {
        for (second, b) in own.iter().enumerate().skip(first + 1) {
            if a.too_close(b, space) && !own.iter().any(|c| c.contains(&bridge(a, b, 0))) {
                return Some((first, second));
            }
        }
    }
    None
}

#[derive(Clone, Debug, Default)]
struct NetRoute {
    paths: Vec<Vec<State>>,
    wiring: Wiring,
    /// Notch fills, kept apart from the paths' wiring
    fills: Vec<(Level, Rect)>,
}

impl NetRoute {
    /// The wiring with the notch fills
    fn filled(&self, net: &str) -> Wiring {
        let mut wiring = self.wiring.clone();
        for (level, fill) in &self.fills {
            match level {
                Level::Li1 => wiring.li1.push((*fill, net.to_string())),
                Level::Met1 => wiring.met1.push((*fill, net.to_string())),
            }
        }
        wiring
    }
}

pub struct Router {
    pub grid: Grid,
    pub spacing: Spacing,
    pub costs: Costs,
    pub bounds: Bounds,
    /// Shapes drawn before routing; they never move
    pub fixed: Wiring,
    /// Routed shapes, once every net is routed
    pub routed: Wiring,
    /// met1 keep-outs around pin access points, for every net
    pub keepouts: Vec<Rect>,
    routes: BTreeMap<String, NetRoute>,
}

impl Router {
    pub fn new(grid: Grid, fixed: Wiring, keepouts: Vec<Rect>) -> Router {
        Router {
            grid,
            spacing: RULES,
            costs: COSTS,
            bounds: BOUNDS,
            fixed,
            routed: Wiring::default(),
            keepouts,
            routes: BTreeMap::new(),
        }
    }

    fn nodes(&self) -> usize {
        self.grid.columns * self.grid.rows
    }

    fn at(&self, column: usize, row: usize) -> usize {
        row * self.grid.columns + column
    }

    /// Nodes whose footprints the fixed shapes of other nets allow
    fn legal(&self, net: &str) -> Halo {
        let clear = |list: &[(Rect, String)], rect: &Rect, space: Nm| {
            list.iter().all(|(other, owner)| owner == net || !conflicts(rect, other, space))
        };
        let mut halo = Halo {
            li1: vec![false; self.nodes()],
            met1: vec![false; self.nodes()],
            via: vec![false; self.nodes()],
        };
        for column in 0..self.grid.columns {
            for row in 0..self.grid.rows {
                let (x, y) = self.grid.point(column, row);
                let at = self.at(column, row);
                halo.li1[at] = self.grid.li1_allowed(column, row) && clear(&self.fixed.li1, &li1_box(x, y), self.spacing.li1);
                let met1_free = |rect: &Rect| {
                    clear(&self.fixed.met1, rect, self.spacing.met1)
                        && self.keepouts.iter().all(|keepout| !rect.overlaps(keepout))
                };
                halo.met1[at] = self.grid.usable_column(column) && met1_free(&met1_box(x, y));
                let cut = mcon_box(x, y);
                let cut_clear = self.fixed.mcon.iter().all(|(other, owner)| {
                    (other == &cut && owner == net) || !conflicts(&cut, other, self.spacing.mcon)
                });
                halo.via[at] = halo.li1[at] && halo.met1[at] && cut_clear && met1_free(&pad_box(x, y));
            }
        }
        halo
    }

    /// Whether a net may place a wire on a node, given the fixed shapes
    pub fn node_allowed(&self, net: &str, level: Level, column: usize, row: usize) -> bool {
        let legal = self.legal(net);
        let at = self.at(column, row);
        match level {
            Level::Li1 => legal.li1[at],
            Level::Met1 => legal.met1[at],
        }
    }

    /// Nodes that a net's routed shapes forbid to the others
    fn halo_of(&self, wiring: &Wiring) -> Halo {
        let mut halo = Halo {
            li1: vec![false; self.nodes()],
            met1: vec![false; self.nodes()],
            via: vec![false; self.nodes()],
        };
        let reach = 400;
        let mut mark = |rect: &Rect, level: u8| {
            for column in 0..self.grid.columns {
                let x = self.grid.x(column);
                if x < rect.x0 - reach || x > rect.x1 + reach {
                    continue;
                }
                for row in 0..self.grid.rows {
                    let y = self.grid.y(row);
                    if y < rect.y0 - reach || y > rect.y1 + reach {
                        continue;
                    }
                    let at = row * self.grid.columns + column;
                    match level {
                        0 => {
                            if conflicts(&li1_box(x, y), rect, self.spacing.li1) {
                                halo.li1[at] = true;
                                halo.via[at] = true;
                            }
                        }
                        1 => {
                            if conflicts(&met1_box(x, y), rect, self.spacing.met1) {
                                halo.met1[at] = true;
                            }
                            if conflicts(&pad_box(x, y), rect, self.spacing.met1) {
                                halo.via[at] = true;
                            }
                        }
                        _ => {
                            if conflicts(&mcon_box(x, y), rect, self.spacing.mcon) {
                                halo.via[at] = true;
                            }
                        }
                    }
                }
            }
        };
        for (rect, _) in &wiring.li1 {
            mark(rect, 0);
        }
        for (rect, _) in &wiring.met1 {
            mark(rect, 1);
        }
        for (rect, _) in &wiring.mcon {
            mark(rect, 2);
        }
        halo
    }

    /// Route every net; nets that collide, and notches that cannot be
    /// filled, are ripped up and routed again, each round with dearer
    /// contested nodes, until none are left or the rounds run out
    pub fn route_all(&mut self, cell: &str, nets: &BTreeMap<String, Vec<Vec<Rect>>>) -> Result<(), String> {
        let mut order: Vec<&String> = nets.keys().filter(|net| nets[*net].len() > 1).collect();
        order.sort_by_key(|net| (Reverse(nets[*net].len()), (*net).clone()));
        let legal: BTreeMap<&String, Halo> = order.iter().map(|net| (*net, self.legal(net))).collect();
        let size = self.nodes();
        let mut history = [vec![0u64; size], vec![0u64; size], vec![0u64; size]];
        let mut halos: BTreeMap<&String, Halo> = BTreeMap::new();
        let mut pressure = 1u64;
        for round in 0..self.bounds.rounds {
            let mut clashes: Vec<Clash> = Vec::new();
            for net in &order {
                halos.remove(*net);
                let mut occupied = [vec![0u64; size], vec![0u64; size], vec![0u64; size]];
                for halo in halos.values() {
                    for at in 0..size {
                        occupied[0][at] += halo.li1[at] as u64;
                        occupied[1][at] += halo.met1[at] as u64;
                        occupied[2][at] += halo.via[at] as u64;
                    }
                }
                let penalty: [Vec<u64>; 3] = std::array::from_fn(|level| {
                    (0..size).map(|at| history[level][at] + pressure * occupied[level][at] * 10).collect()
                });
                let mut route = self
                    .route_net(net, &nets[*net], &legal[*net], &penalty)
                    .map_err(|error| format!("{cell}: {error}"))?;

                // Fill the net's notches now, so that the other nets keep
                // clear of the fills; a fill that another net's fixed shape
                // or a keep-out forbids is a clash of this round
                for notch in self.notches(net, &route.wiring).map_err(|error| format!("{cell}: {error}"))? {
                    match notch.blocked_by {
                        None => route.fills.push((notch.level, notch.fill)),
                        Some(other) => clashes.push(self.notch_clash(net, &other, &route, notch.level, &notch.fill)),
                    }
                }
                halos.insert(*net, self.halo_of(&route.filled(net)));
                self.routes.insert((*net).clone(), route);
            }

            // Nodes that a net uses inside another net's halo
            for net in &order {
                for path in &self.routes[*net].paths {
                    for (index, state) in path.iter().enumerate() {
                        let at = self.at(state.column, state.row);
                        let via = index + 1 < path.len() && path[index + 1].level != state.level;
                        for (other, halo) in &halos {
                            if other == net {
                                continue;
                            }
                            let hit = match state.level {
                                Level::Li1 => halo.li1[at],
                                Level::Met1 => halo.met1[at],
                            } || (via && halo.via[at]);
                            if hit {
                                let plane = if via { 2 } else { plane(state.level) };
                                clashes.push(Clash {
                                    text: format!("{net} with {other} on {:?} at {}", state.level, self.place(state.column, state.row)),
                                    nodes: vec![(plane, at)],
                                });
                            }
                        }
                    }
                }
            }

            // Fills that come too near another net's wires, which the paths
            // alone do not show
            for net in &order {
                let route = &self.routes[*net];
                for (level, fill) in &route.fills {
                    let space = self.space(*level);
                    for (other, theirs) in self.routes.iter().filter(|(other, _)| other != net) {
                        let wiring = theirs.filled(other);
                        let list = match level {
                            Level::Li1 => &wiring.li1,
                            Level::Met1 => &wiring.met1,
                        };
                        if list.iter().any(|(rect, _)| conflicts(fill, rect, space)) {
                            clashes.push(self.notch_clash(net, other, route, *level, fill));
                        }
                    }
                }
            }
            if clashes.is_empty() {
                return self.finish(cell);
            }
            for clash in &clashes {
                for (plane, at) in &clash.nodes {
                    history[*plane][*at] += HISTORY_STEP;
                }
            }
            pressure = (pressure * 11 / 10 + 1).min(PRESSURE_CAP);
            if round + 1 == self.bounds.rounds {
                let mut texts: Vec<&str> = Vec::new();
                for clash in &clashes {
                    if !texts.contains(&clash.text.as_str()) {
                        texts.push(&clash.text);
                    }
                }
                let more = match texts.len().saturating_sub(SHOWN_CLASHES) {
                    0 => String::new(),
                    left => format!(" and {left} more"),
                };
                texts.truncate(SHOWN_CLASHES);
                return Err(format!("{cell}: nets still collide after {} rounds: {}{more}", self.bounds.rounds, texts.join(", ")));
            }
        }
        Err(format!("{cell}: the router has no rounds to route in"))
    }

    /// A grid node's place in um, for messages
    fn place(&self, column: usize, row: usize) -> String {
        let (x, y) = self.grid.point(column, row);
        format!("({:.2}, {:.2})", x as f64 / 1000.0, y as f64 / 1000.0)
    }

    /// A notch that cannot be filled: the net's own nodes beside the fill
    /// grow dearer, so that a later round routes around it
    fn notch_clash(&self, net: &str, other: &str, route: &NetRoute, level: Level, fill: &Rect) -> Clash {
        let space = self.space(level);
        let mut nodes = Vec::new();
        for state in route.paths.iter().flatten().filter(|state| state.level == level) {
            let (x, y) = self.grid.point(state.column, state.row);
            let node = match level {
                Level::Li1 => li1_box(x, y),
                Level::Met1 => met1_box(x, y),
            };
            if conflicts(&node, fill, space) {
                nodes.push((plane(level), self.at(state.column, state.row)));
            }
        }
        nodes.sort();
        nodes.dedup();
        Clash { text: format!("a notch of {net} on {level:?} at {} that {other} keeps from being filled", centre(fill)), nodes }
    }

    /// The spacing rule of a level
    fn space(&self, level: Level) -> Nm {
        match level {
            Level::Li1 => self.spacing.li1,
            Level::Met1 => self.spacing.met1,
        }
    }

    /// Grow a net's tree one group at a time, nearest group first; each
    /// join takes one group, so a net of n groups makes n - 1 joins
    fn route_net(&self, net: &str, groups: &[Vec<Rect>], legal: &Halo, penalty: &[Vec<u64>; 3]) -> Result<NetRoute, String> {
        let mut tree_li1: Vec<Rect> = groups[0].clone();
        let mut tree_met1: Vec<Rect> = Vec::new();
        let mut remaining: Vec<usize> = (1..groups.len()).collect();
        let mut route = NetRoute::default();
        let mut legal = legal.clone();
        for _ in 1..groups.len() {
            let (states, reached) = self.search(net, &tree_li1, &tree_met1, groups, &remaining, &legal, penalty)?.ok_or_else(|| {
                let left: Vec<String> = remaining.iter().map(|group| centre(&groups[*group][0])).collect();
                format!(
                    "net {net} cannot be routed ({} of {} terminals joined; not reached: {})",
                    groups.len() - remaining.len(),
                    groups.len(),
                    left.join(", ")
                )
            })?;
            let (li1, met1, cuts) = self.shapes_of(&states);
            for rect in &li1 {
                route.wiring.li1.push((*rect, net.to_string()));
            }
            for rect in &met1 {
                route.wiring.met1.push((*rect, net.to_string()));
            }
            for rect in &cuts {
                route.wiring.mcon.push((*rect, net.to_string()));
            }

            // Later paths of the net keep ct.2 from these cuts too
            for column in 0..self.grid.columns {
                for row in 0..self.grid.rows {
                    let (x, y) = self.grid.point(column, row);
                    let cut = mcon_box(x, y);
                    if cuts.iter().any(|rect| rect == &cut || conflicts(&cut, rect, self.spacing.mcon)) {
                        legal.via[row * self.grid.columns + column] = false;
                    }
                }
            }
            tree_li1.extend(li1);
            tree_met1.extend(met1);
            tree_li1.extend(groups[reached].iter().copied());
            remaining.retain(|group| *group != reached);
            route.paths.push(states);
        }
        if !remaining.is_empty() {
            let left: Vec<String> = remaining.iter().map(|group| centre(&groups[*group][0])).collect();
            return Err(format!(
                "net {net}: {} joins made for {} terminals and {} still unjoined: {}",
                groups.len() - 1,
                groups.len(),
                remaining.len(),
                left.join(", ")
            ));
        }
        Ok(route)
    }

    fn state_index(&self, state: &State) -> usize {
        self.grid.index(state.level, state.column, state.row) * 12 + state.run_x as usize * 4 + state.run_y as usize
    }

    /// Search states: a node on a level, with the met1 step counts
    fn states(&self) -> usize {
        self.grid.size() * 12
    }

    /// A* from the tree to the nearest unjoined group: None when no path
    /// exists, an error when the search passes its count of expansions
    #[allow(clippy::too_many_arguments)]
    fn search(
        &self,
        net: &str,
        tree_li1: &[Rect],
        tree_met1: &[Rect],
        groups: &[Vec<Rect>],
        remaining: &[usize],
        legal: &Halo,
        penalty: &[Vec<u64>; 3],
    ) -> Result<Option<(Vec<State>, usize)>, String> {
        let grid = &self.grid;
        let mut target: BTreeMap<(usize, usize), usize> = BTreeMap::new();
        for group in remaining {
            for rect in &groups[*group] {
                for (column, row) in grid.nodes_in(rect) {
                    if legal.li1[self.at(column, row)] {
                        target.entry((column, row)).or_insert(*group);
                    }
                }
            }
        }
        if target.is_empty() {
            return Ok(None);
        }

        // A* towards the box of all target nodes; every step costs at least
        // the cheapest step, so the estimate never overshoots
        let cheapest = self.costs.li1_step.min(self.costs.met1_step).min(self.costs.met1_turn_step);
        let columns = (target.keys().map(|key| key.0).min().unwrap(), target.keys().map(|key| key.0).max().unwrap());
        let rows = (target.keys().map(|key| key.1).min().unwrap(), target.keys().map(|key| key.1).max().unwrap());
        let estimate = |state: &State| {
            let across = columns.0.saturating_sub(state.column) + state.column.saturating_sub(columns.1);
            let along = rows.0.saturating_sub(state.row) + state.row.saturating_sub(rows.1);
            cheapest * (across + along) as u64
        };
        let mut best = vec![u64::MAX; grid.size() * 12];
        let mut before: Vec<Option<State>> = vec![None; grid.size() * 12];
        let mut heap = BinaryHeap::new();
        let mut order = 0u64;
        let mut push = |heap: &mut BinaryHeap<_>, best: &mut Vec<u64>, before: &mut Vec<Option<State>>, state: State, cost: u64, from: Option<State>, index: usize| {
            if cost < best[index] {
                best[index] = cost;
                before[index] = from;
                order += 1;
                heap.push(Reverse((cost + estimate(&state), order, state)));
            }
        };
        for rect in tree_li1 {
            for (column, row) in grid.nodes_in(rect) {
                if legal.li1[self.at(column, row)] {
                    let state = State { level: Level::Li1, column, row, run_x: 0, run_y: 0 };
                    let index = self.state_index(&state);
                    push(&mut heap, &mut best, &mut before, state, 0, None, index);
                }
            }
        }
        for rect in tree_met1 {
            for (column, row) in grid.nodes_in(rect) {
                if legal.met1[self.at(column, row)] {
                    let state = State { level: Level::Met1, column, row, run_x: 2, run_y: 3 };
                    let index = self.state_index(&state);
                    push(&mut heap, &mut best, &mut before, state, 0, None, index);
                }
            }
        }

        let most = self.bounds.expansions.unwrap_or(self.states());
        let mut expansions = 0usize;
        while let Some(Reverse((guess, _, state))) = heap.pop() {
            let index = self.state_index(&state);
            let cost = best[index];
            if guess > cost + estimate(&state) {
                continue;
            }
            if state.level == Level::Li1 {
                if let Some(group) = target.get(&(state.column, state.row)) {
                    let states = self.walk_back(net, state, &before)?;
                    return Ok(Some((states, *group)));
                }
            }
            expansions += 1;
            if expansions > most {
                return Err(format!(
                    "net {net}: a search passed its bound of {most} node expansions at {} without reaching a terminal",
                    self.place(state.column, state.row)
                ));
            }
            let here = self.at(state.column, state.row);
            let mut moves: Vec<(State, u64)> = Vec::new();
            let steps: [(i64, i64); 4] = [(1, 0), (-1, 0), (0, 1), (0, -1)];
            for (dc, dr) in steps {
                let column = state.column as i64 + dc;
                let row = state.row as i64 + dr;
                if column < 0 || row < 0 || column >= grid.columns as i64 || row >= grid.rows as i64 {
                    continue;
                }
                let (column, row) = (column as usize, row as usize);
                let next = self.at(column, row);
                match state.level {
                    Level::Li1 => {
                        if legal.li1[next] {
                            let step = self.costs.li1_step + penalty[0][next];
                            moves.push((State { level: Level::Li1, column, row, run_x: 0, run_y: 0 }, step));
                        }
                    }
                    Level::Met1 => {
                        if legal.met1[next] {
                            let base = if dr == 0 { self.costs.met1_step } else { self.costs.met1_turn_step };
                            let run_x = (state.run_x + dc.unsigned_abs() as u8).min(2);
                            let run_y = (state.run_y + dr.unsigned_abs() as u8).min(3);
                            moves.push((State { level: Level::Met1, column, row, run_x, run_y }, base + penalty[1][next]));
                        }
                    }
                }
            }
            if legal.via[here] {
                let via_cost = self.costs.via + penalty[2][here];
                match state.level {
                    Level::Li1 => moves.push((State { level: Level::Met1, run_x: 0, run_y: 0, ..state }, via_cost + penalty[1][here])),
                    Level::Met1 => {
                        if (state.run_x >= 2 || state.run_y >= 3) && self.clear_of_via_up(&state, &before) {
                            moves.push((State { level: Level::Li1, run_x: 0, run_y: 0, ..state }, via_cost + penalty[0][here]));
                        }
                    }
                }
            }
            for (next, step) in moves {
                let next_index = self.state_index(&next);
                push(&mut heap, &mut best, &mut before, next, cost + step, Some(state), next_index);
            }
        }
        Ok(None)
    }

    /// The path to a state from the tree; a path visits each state at most
    /// once, so a longer walk is a fault
    fn walk_back(&self, net: &str, state: State, before: &[Option<State>]) -> Result<Vec<State>, String> {
        let mut states = vec![state];
        let mut at = state;
        while let Some(previous) = before[self.state_index(&at)] {
            if states.len() >= self.states() {
                return Err(format!("net {net}: a path back from {} is longer than the {} search states", self.place(state.column, state.row), self.states()));
            }
            states.push(previous);
            at = previous;
        }
        states.reverse();
        Ok(states)
    }

    /// The step counts of a state are a lower bound on how far it lies from
    /// its via up, but a path that turns back can come near it again, so
    /// walk back to that via and measure; a walk longer than the search
    /// states has met a loop, and the via is refused
    fn clear_of_via_up(&self, state: &State, before: &[Option<State>]) -> bool {
        let (x, y) = self.grid.point(state.column, state.row);
        let here = mcon_box(x, y);
        let mut at = *state;
        for _ in 0..self.states() {
            let Some(previous) = before[self.state_index(&at)] else { return true };
            if previous.level == Level::Li1 {
                let (ux, uy) = self.grid.point(previous.column, previous.row);
                return !conflicts(&here, &mcon_box(ux, uy), self.spacing.mcon);
            }
            at = previous;
        }
        false
    }

    /// Wires, pads and cuts of a path; straight stretches become one rectangle
    fn shapes_of(&self, states: &[State]) -> (Vec<Rect>, Vec<Rect>, Vec<Rect>) {
        let mut li1 = Vec::new();
        let mut met1 = Vec::new();
        let mut cuts = Vec::new();
        for (index, state) in states.iter().enumerate() {
            let (x, y) = self.grid.point(state.column, state.row);
            if index + 1 < states.len() {
                let next = states[index + 1];
                let (nx, ny) = self.grid.point(next.column, next.row);
                if next.level != state.level {
                    cuts.push(mcon_box(x, y));
                    met1.push(pad_box(x, y));
                    li1.push(li1_box(x, y));
                    continue;
                }
                match state.level {
                    Level::Li1 => li1.push(li1_box(x, y).union(&li1_box(nx, ny))),
                    Level::Met1 => met1.push(met1_box(x, y).union(&met1_box(nx, ny))),
                }
            } else if state.level == Level::Li1 {
                li1.push(li1_box(x, y));
            }
        }
        (merge(li1), merge(met1), cuts)
    }

    /// Gather the routes, whose notches the rounds have filled, and check
    /// every spacing
    fn finish(&mut self, cell: &str) -> Result<(), String> {
        let mut routed = self.last_round();
        routed.mcon.sort();
        routed.mcon.dedup();
        self.routed = routed;
        self.check_spacing(cell)
    }

    /// The wires of every net as the last round left them, and then their
    /// notch fills, net by net
    pub fn last_round(&self) -> Wiring {
        let mut wiring = Wiring::default();
        for route in self.routes.values() {
            wiring.li1.extend(route.wiring.li1.iter().cloned());
            wiring.met1.extend(route.wiring.met1.iter().cloned());
            wiring.mcon.extend(route.wiring.mcon.iter().cloned());
        }
        for (net, route) in &self.routes {
            for (level, fill) in &route.fills {
                match level {
                    Level::Li1 => wiring.li1.push((*fill, net.clone())),
                    Level::Met1 => wiring.met1.push((*fill, net.clone())),
                }
            }
        }
        wiring
    }

    fn all(&self) -> Wiring {
        let mut all = self.fixed.clone();
        all.li1.extend(self.routed.li1.iter().cloned());
        all.met1.extend(self.routed.met1.iter().cloned());
        all.mcon.extend(self.routed.mcon.iter().cloned());
        all
    }

    /// Fills that join a net's shapes where they lie closer than the
    /// spacing rule, which Magic would read as a notch, from its fixed
    /// shapes and its wiring; each names the net whose fixed shape or
    /// keep-out forbids it, if one does
    pub fn notches(&self, net: &str, wiring: &Wiring) -> Result<Vec<Notch>, String> {
        let mut found = Vec::new();
        for level in [Level::Li1, Level::Met1] {
            let (fixed, routed, space, width) = match level {
                Level::Li1 => (&self.fixed.li1, &wiring.li1, self.spacing.li1, LI_WIDTH),
                Level::Met1 => (&self.fixed.met1, &wiring.met1, self.spacing.met1, MET1_WIDTH),
            };
            let drawn: Vec<Rect> = fixed.iter().filter(|(_, owner)| owner == net).map(|(rect, _)| *rect).collect();
            let mut own: Vec<Rect> = drawn.clone();
            own.extend(routed.iter().filter(|(_, owner)| owner == net).map(|(rect, _)| *rect));
            let mut fills = 0;
            while let Some((a, b)) = first_notch(&own, space) {
                if fills == self.bounds.notch_fills {
                    return Err(format!(
                        "net {net}: notches on {level:?} keep appearing after {fills} fills, the last at {}",
                        centre(&bridge(&own[a], &own[b], 0))
                    ));
                }
                if a < drawn.len() && b < drawn.len() {
                    return Err(format!(
                        "net {net}: drawn {level:?} shapes at {} and {} leave a notch that routing cannot fill",
                        centre(&own[a]),
                        centre(&own[b])
                    ));
                }
                let fill = bridge(&own[a], &own[b], width);
                let blocked_by = fixed
                    .iter()
                    .find(|(other, owner)| owner != net && conflicts(&fill, other, space))
                    .map(|(_, owner)| owner.clone())
                    .or_else(|| (level == Level::Met1 && self.keepouts.iter().any(|keepout| fill.overlaps(keepout))).then(|| "a pin keep-out".to_string()));
                found.push(Notch { level, fill, blocked_by });
                own.push(fill);
                fills += 1;
            }
        }
        Ok(found)
    }

    /// Fill a net's notches among the fixed and routed shapes, as a round does
    pub fn fill_notches(&mut self, net: &str) -> Result<(), String> {
        for notch in self.notches(net, &self.routed.clone())? {
            if let Some(other) = notch.blocked_by {
                return Err(format!("net {net}: a notch on {:?} at {} cannot be filled beside {other}", notch.level, centre(&notch.fill)));
            }
            match notch.level {
                Level::Li1 => self.routed.li1.push((notch.fill, net.to_string())),
                Level::Met1 => self.routed.met1.push((notch.fill, net.to_string())),
            }
        }
        Ok(())
    }

    /// Every pair of shapes of different nets keeps its rule; cuts keep theirs always
    pub fn check_spacing(&self, cell: &str) -> Result<(), String> {
        let all = self.all();
        let layers = [("li1", &all.li1, self.spacing.li1), ("met1", &all.met1, self.spacing.met1)];
        for (name, list, space) in layers {
            for (first, (a, net_a)) in list.iter().enumerate() {
                for (b, net_b) in list.iter().skip(first + 1) {
                    let bad = if net_a == net_b {
                        let gap = bridge(a, b, 0);
                        a.too_close(b, space) && !list.iter().any(|(c, owner)| owner == net_a && c.contains(&gap))
                    } else {
                        conflicts(a, b, space)
                    };
                    if bad {
                        return Err(format!("{cell}: {name} of {net_a} at {a:?} and {net_b} at {b:?} break the spacing rule"));
                    }
                }
            }
        }
        for (first, (a, net_a)) in all.mcon.iter().enumerate() {
            for (b, net_b) in all.mcon.iter().skip(first + 1) {
                if a != b && conflicts(a, b, self.spacing.mcon) {
                    return Err(format!("{cell}: mcons of {net_a} and {net_b} at {a:?} and {b:?} break ct.2"));
                }
            }
        }
        Ok(())
    }
}

/// The smallest rectangle of at least `width` across that joins two boxes
fn bridge(a: &Rect, b: &Rect, width: Nm) -> Rect {
    let (dx, dy) = a.gaps(b);
    let mut rect = if dx == 0 {
        Rect::new(a.x0.max(b.x0), a.y1.min(b.y1), a.x1.min(b.x1), a.y0.max(b.y0))
    } else if dy == 0 {
        Rect::new(a.x1.min(b.x1), a.y0.max(b.y0), a.x0.max(b.x0), a.y1.min(b.y1))
    } else {
        Rect::new(a.x1.min(b.x1), a.y1.min(b.y1), a.x0.max(b.x0), a.y0.max(b.y0))
    };
    // Grow each way by whole 5 nm steps, so the fill stays on the grid
    let half_steps = |short: Nm| (short + 2 * GRID - 1) / (2 * GRID) * GRID;
    if rect.width() < width {
        let grow = half_steps(width - rect.width());
        rect = Rect::new(rect.x0 - grow, rect.y0, rect.x1 + grow, rect.y1);
    }
    if rect.height() < width {
        let grow = half_steps(width - rect.height());
        rect = Rect::new(rect.x0, rect.y0 - grow, rect.x1, rect.y1 + grow);
    }
    rect
}

/// Merge rectangles that extend one another along a line
fn merge(mut rects: Vec<Rect>) -> Vec<Rect> {
    let mut changed = true;
    while changed {
        changed = false;
        'outer: for i in 0..rects.len() {
            for j in (i + 1)..rects.len() {
                let (a, b) = (rects[i], rects[j]);
                let same_row = a.y0 == b.y0 && a.y1 == b.y1 && a.x0 <= b.x1 && b.x0 <= a.x1;
                let same_column = a.x0 == b.x0 && a.x1 == b.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
                if same_row || same_column || a.contains(&b) || b.contains(&a) {
                    rects[i] = a.union(&b);
                    rects.remove(j);
                    changed = true;
                    break 'outer;
                }
            }
        }
    }
    rects
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::template::{MIDDLE, RAIL_HALF};

    fn owned(rect: Rect, net: &str) -> (Rect, String) {
        (rect, net.to_string())
    }

    fn small() -> Grid {
        Grid { columns: 12, rows: 8 }
    }

    fn nets(list: &[(&str, Vec<Vec<Rect>>)]) -> BTreeMap<String, Vec<Vec<Rect>>> {
        list.iter().map(|(net, groups)| (net.to_string(), groups.clone())).collect()
    }

    #[test]
    fn shortest_path_is_straight_li1() {
        eprintln!("router: two terminals four columns apart on one row");
        let grid = small();
        let a = li1_box(grid.x(2), grid.y(4));
        let b = li1_box(grid.x(6), grid.y(4));
        let mut router = Router::new(grid, Wiring::default(), Vec::new());
        router.route_all("test", &nets(&[("X", vec![vec![a], vec![b]])])).unwrap();
        assert!(router.routed.met1.is_empty() && router.routed.mcon.is_empty());
        let span = router.routed.li1.iter().map(|(rect, _)| *rect).reduce(|a, b| a.union(&b)).unwrap();
        assert_eq!(span, a.union(&b));
    }

    #[test]
    fn halves_meet_through_a_channel() {
        eprintln!("router: one terminal in each half, VPWR rail between them");
        let width = 12 * 230;
        let grid = Grid::new(width);
        let rail = Rect::new(0, MIDDLE - RAIL_HALF, width, MIDDLE + RAIL_HALF);
        let pad = Rect::centred(grid.x(5), MIDDLE, 170, 170);
        let fixed = Wiring {
            li1: vec![owned(pad, "VPWR")],
            met1: vec![owned(rail, "VPWR")],
            mcon: vec![owned(pad, "VPWR")],
        };
        let low = li1_box(grid.x(4), grid.y(10));
        let high = li1_box(grid.x(4), grid.y(22));
        let mut router = Router::new(grid, fixed, Vec::new());
        router.route_all("test", &nets(&[("X", vec![vec![low], vec![high]])])).unwrap();
        let crossing: Vec<&Rect> = router
            .routed
            .li1
            .iter()
            .map(|(rect, _)| rect)
            .filter(|rect| rect.y0 < MIDDLE && rect.y1 > MIDDLE)
            .collect();
        assert_eq!(crossing.len(), 1);
        let x = (crossing[0].x0 + crossing[0].x1) / 2;
        assert_eq!((x - 230) % 460, 0, "crossing at x = {x} is not on x = 0.23 + 0.46 k");
        assert!(router.routed.met1.iter().all(|(rect, _)| !rect.overlaps(&rail)));
    }

    /// A node beside another net's shape at exactly the rule is open, and
    /// closed once the shape comes one 5 nm step closer
    fn keeps_exactly(level: Level, shape_at_rule: impl Fn(Nm, Nm) -> Rect, closer: impl Fn(Rect) -> Rect) {
        let grid = small();
        let (x, y) = grid.point(5, 4);
        let at_rule = shape_at_rule(x, y);
        let fixed = |rect: Rect| match level {
            Level::Li1 => Wiring { li1: vec![owned(rect, "Y")], ..Default::default() },
            Level::Met1 => Wiring { met1: vec![owned(rect, "Y")], ..Default::default() },
        };
        assert!(Router::new(grid.clone(), fixed(at_rule), Vec::new()).node_allowed("X", level, 5, 4));
        assert!(!Router::new(grid, fixed(closer(at_rule)), Vec::new()).node_allowed("X", level, 5, 4));
    }

    #[test]
    fn met1_keeps_exactly_the_rule() {
        eprintln!("router: met1 of another net at 0.14 um is accepted, 5 nm closer is refused");
        keeps_exactly(
            Level::Met1,
            |x, y| {
                let node = met1_box(x, y);
                Rect::new(node.x1 + MET1_SPACE, y - 70, node.x1 + MET1_SPACE + 300, y + 70)
            },
            |rect| Rect::new(rect.x0 - GRID, rect.y0, rect.x1, rect.y1),
        );
    }

    #[test]
    fn li1_keeps_exactly_the_rule() {
        eprintln!("router: li1 of another net at 0.17 um is accepted, 5 nm closer is refused");
        keeps_exactly(
            Level::Li1,
            |x, y| {
                let node = li1_box(x, y);
                Rect::new(x - 85, node.y1 + LI_SPACE, x + 85, node.y1 + LI_SPACE + 170)
            },
            |rect| Rect::new(rect.x0, rect.y0 - GRID, rect.x1, rect.y1),
        );
    }

    /// The final spacing check on li1 and met1 lists of three shapes: two
    /// nets `gap` apart, one first in the list and the other third, in
    /// either order, with a third net far from both between them
    fn check_first_and_third(level: Level, gap: Nm) -> [Result<(), String>; 2] {
        let near = Rect::new(0, 0, 500, 170);
        let beside = Rect::new(0, 170 + gap, 500, 340 + gap);
        let far = Rect::new(2000, 0, 2500, 170);
        [[owned(near, "A"), owned(far, "C"), owned(beside, "B")], [owned(beside, "B"), owned(far, "C"), owned(near, "A")]].map(|list| {
            let fixed = match level {
                Level::Li1 => Wiring { li1: list.to_vec(), ..Default::default() },
                Level::Met1 => Wiring { met1: list.to_vec(), ..Default::default() },
            };
            Router::new(small(), fixed, Vec::new()).check_spacing("pair")
        })
    }

    #[test]
    fn the_final_check_compares_the_first_shape_with_the_third() {
        eprintln!("router: li1 of two nets 0.10 um apart, first and third in the list, in both orders");
        for result in check_first_and_third(Level::Li1, 100) {
            let error = result.unwrap_err();
            assert!(error.contains("pair: li1 of") && error.contains("break the spacing rule"), "{error}");
        }
        eprintln!("router: the same at the li1 rule of 0.17 um passes, and 5 nm closer fails");
        for result in check_first_and_third(Level::Li1, LI_SPACE) {
            result.unwrap();
        }
        assert!(check_first_and_third(Level::Li1, LI_SPACE - GRID).iter().all(Result::is_err));
        eprintln!("router: met1 at the m1.2 rule of 0.14 um passes, and 5 nm closer fails");
        for result in check_first_and_third(Level::Met1, MET1_SPACE) {
            result.unwrap();
        }
        for result in check_first_and_third(Level::Met1, MET1_SPACE - GRID) {
            assert!(result.unwrap_err().contains("pair: met1 of"));
        }
    }

    /// A terminal at node (5, 4) boxed in by another net's li1 ring and met1
    fn walled() -> (Rect, Wiring) {
        let grid = small();
        let (x, y) = grid.point(5, 4);
        let inside = li1_box(x, y);
        let wall = inside.grow(400);
        let ring = |rect: Rect| vec![owned(rect, "WALL")];
        let fixed = Wiring {
            li1: [
                Rect::new(wall.x0, wall.y0, wall.x1, wall.y0 + 170),
                Rect::new(wall.x0, wall.y1 - 170, wall.x1, wall.y1),
                Rect::new(wall.x0, wall.y0, wall.x0 + 170, wall.y1),
                Rect::new(wall.x1 - 170, wall.y0, wall.x1, wall.y1),
            ]
            .into_iter()
            .flat_map(ring)
            .collect(),
            met1: ring(wall.grow(200)),
            mcon: Vec::new(),
        };
        (inside, fixed)
    }

    #[test]
    fn walled_in_net_fails_by_name() {
        eprintln!("router: a terminal boxed in by another net's li1 and met1");
        let grid = small();
        let (inside, fixed) = walled();
        let outside = li1_box(grid.x(10), grid.y(1));
        let mut router = Router::new(grid, fixed, Vec::new());
        let error = router.route_all("boxed", &nets(&[("TRAPPED", vec![vec![inside], vec![outside]])])).unwrap_err();
        assert!(error.contains("boxed") && error.contains("TRAPPED"), "{error}");
    }

    #[test]
    fn a_search_stops_at_its_count_of_expansions() {
        eprintln!("router: terminals nine columns and five rows apart, under bounds of node expansions");
        let grid = small();
        let ends = vec![vec![li1_box(grid.x(1), grid.y(1))], vec![li1_box(grid.x(10), grid.y(6))]];
        let route = |most: usize| {
            let mut router = Router::new(grid.clone(), Wiring::default(), Vec::new());
            router.bounds.expansions = Some(most);
            router.route_all("bounded", &nets(&[("X", ends.clone())]))
        };
        let needed = (1..=grid.size() * 12).find(|most| route(*most).is_ok()).expect("the pair routes within the search states");
        eprintln!("router: the search needs {needed} expansions");
        assert!(needed > 14, "at least one expansion a step");
        let error = route(needed - 1).unwrap_err();
        let want = format!("bounded: net X: a search passed its bound of {} node expansions at (", needed - 1);
        assert!(error.starts_with(&want), "{error}");
    }

    #[test]
    fn a_search_with_no_path_stops_at_its_count_or_names_the_terminal() {
        eprintln!("router: a walled-in terminal, with 5 expansions and with the default bound");
        let grid = small();
        let (inside, fixed) = walled();
        let list = nets(&[("TRAPPED", vec![vec![li1_box(grid.x(10), grid.y(1))], vec![inside]])]);
        let mut router = Router::new(grid.clone(), fixed.clone(), Vec::new());
        router.bounds.expansions = Some(5);
        let error = router.route_all("boxed", &list).unwrap_err();
        assert!(error.starts_with("boxed: net TRAPPED: a search passed its bound of 5 node expansions"), "{error}");
        let error = Router::new(grid, fixed, Vec::new()).route_all("boxed", &list).unwrap_err();
        assert_eq!(error, "boxed: net TRAPPED cannot be routed (1 of 2 terminals joined; not reached: (1.150, 0.680))");
    }

    /// Net X from column 2 to column 27 of row 2, which met1 serves best,
    /// with a met1 shape of X 0.10 um above the row at column 13 and a pin
    /// keep-out in the gap, so that the straight route leaves a notch that
    /// cannot be filled
    fn notched(rounds: usize) -> Result<Router, String> {
        let grid = Grid { columns: 30, rows: 8 };
        let (x, y) = grid.point(13, 2);
        let above = Rect::new(x - 70, y + 70 + 100, x + 70, y + 70 + 240);
        let keepout = Rect::new(x - 70, y + 70 + 40, x + 70, y + 70 + 70);
        let fixed = Wiring { met1: vec![owned(above, "X")], ..Default::default() };
        let ends = vec![vec![li1_box(grid.x(2), grid.y(2))], vec![li1_box(grid.x(27), grid.y(2))]];
        let mut router = Router::new(grid, fixed, vec![keepout]);
        router.bounds.rounds = rounds;
        router.route_all("notched", &nets(&[("X", ends)])).map(|()| router)
    }

    #[test]
    fn a_notch_that_cannot_be_filled_is_routed_around_in_the_rounds() {
        eprintln!("router: a met1 notch under a keep-out, in one round and in the full rounds");
        let error = notched(1).err().expect("one round leaves the notch");
        assert!(error.starts_with("notched: nets still collide after 1 rounds: a notch of X on Met1 at (2.990, 0.460) that a pin keep-out keeps from being filled"), "{error}");
        let router = notched(ROUNDS).unwrap();
        let near: Vec<&Rect> = router.routed.met1.iter().map(|(rect, _)| rect).filter(|rect| rect.y1 > 340 + 70 && rect.x0 < 3060 && rect.x1 > 2920).collect();
        assert!(near.is_empty(), "met1 of X still passes under the shape above: {near:?}");
        assert!(!router.routed.met1.is_empty(), "X is routed on met1");
    }

    #[test]
    fn a_path_that_turns_back_keeps_ct2_from_its_via_up() {
        eprintln!("router: met1 out two columns, up a row and back; the cut below must be refused");
        let router = Router::new(small(), Wiring::default(), Vec::new());
        let steps = [(5, 4, Level::Li1, 0, 0), (5, 4, Level::Met1, 0, 0), (6, 4, Level::Met1, 1, 0), (7, 4, Level::Met1, 2, 0),
            (7, 5, Level::Met1, 2, 1), (6, 5, Level::Met1, 2, 1), (5, 5, Level::Met1, 2, 1)];
        let states: Vec<State> = steps
            .iter()
            .map(|&(column, row, level, run_x, run_y)| State { level, column, row, run_x, run_y })
            .collect();
        let mut before = vec![None; router.grid.size() * 12];
        for pair in states.windows(2) {
            before[router.state_index(&pair[1])] = Some(pair[0]);
        }
        assert!(!router.clear_of_via_up(&states[6], &before), "0.17 um from the via up");
        assert!(router.clear_of_via_up(&states[3], &before), "0.46 um from the via up");
    }

    #[test]
    fn equal_costs_route_the_same_way_every_time() {
        eprintln!("router: a diagonal pair with many equal paths, routed five times");
        let grid = small();
        let a = li1_box(grid.x(2), grid.y(1));
        let b = li1_box(grid.x(8), grid.y(6));
        let mut first = None;
        for _ in 0..5 {
            let mut router = Router::new(grid.clone(), Wiring::default(), Vec::new());
            router.route_all("test", &nets(&[("X", vec![vec![a], vec![b]])])).unwrap();
            let shapes = format!("{:?}", router.routed);
            match &first {
                None => first = Some(shapes),
                Some(earlier) => assert_eq!(earlier, &shapes),
            }
        }
    }

    #[test]
    fn a_notch_between_two_li1_shapes_is_filled_by_one_li1_square() {
        eprintln!("router: li1 of one net 0.10 um apart, overlapping by 0.16 um, in both orders");
        let left = Rect::new(0, 0, 500, 170);
        let right = Rect::new(600, 10, 1100, 180);
        for list in [[left, right], [right, left]] {
            let mut router = Router::new(small(), Wiring::default(), Vec::new());
            router.routed.li1 = list.iter().map(|rect| owned(*rect, "X")).collect();
            router.fill_notches("X").unwrap();
            let filled: Vec<Rect> = router.routed.li1[2..].iter().map(|(rect, _)| *rect).collect();
            assert_eq!(filled, vec![Rect::new(465, 5, 635, 175)], "0.17 by 0.17 um, centred on the gap");
            router.check_spacing("notch").unwrap();
        }
    }

    #[test]
    fn nets_that_must_cross_on_li1_stop_at_the_round_limit() {
        eprintln!("router: met1 kept out everywhere, X across the grid and Y up it, under bounds of 1, 3 and {ROUNDS} rounds");
        let grid = small();
        let ends = |net: &'static str, a: (usize, usize), b: (usize, usize)| {
            (net, vec![vec![li1_box(grid.x(a.0), grid.y(a.1))], vec![li1_box(grid.x(b.0), grid.y(b.1))]])
        };
        let list = [ends("X", (1, 4), (10, 4)), ends("Y", (5, 0), (5, 7))];
        let keepout = Rect::new(-1000, -1000, 10_000, 10_000);
        for rounds in [1, 3, ROUNDS] {
            let mut router = Router::new(grid.clone(), Wiring::default(), vec![keepout]);
            router.bounds.rounds = rounds;
            let error = router.route_all("crossed", &nets(&list)).unwrap_err();
            assert!(error.starts_with(&format!("crossed: nets still collide after {rounds} rounds: ")), "{error}");
            assert!(error.contains("X with Y on Li1 at (") || error.contains("Y with X on Li1 at ("), "{error}");
            assert!(router.routed.li1.is_empty(), "nothing is kept from a failed route");
        }
    }
}
