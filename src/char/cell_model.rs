//! A cell's model at a corner, the content of its Liberty: tables of
//! delay, transition and energy, pin capacitance and leakage, from a
//! session's runs

use std::collections::BTreeMap;

use super::deck::{Case, Cell, EDGES, GROUND_SUPPLIES, LOAD_FACTORS, MEASURED_SUPPLIES, SLEW_FACTORS};
use super::limits::Corner;
use super::measure::{describe, Run, Session};

/// Outputs must end within this share of the supply from their rail
const SETTLED_SHARE: f64 = 0.1;

/// A 5 x 5 table: rows by input slew (ns), columns by load (pF)
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

/// One timing group: the greatest delays and transitions over its side states
#[derive(Clone, Debug, PartialEq)]
pub struct TimingArc {
    pub pin: String,
    pub output: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
}

/// Internal energy of an output's edges caused by one input, in pJ
#[derive(Clone, Debug, PartialEq)]
pub struct PowerArc {
    pub pin: String,
    pub output: String,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

/// A characterised cell at one corner; times in ns, capacitance in pF,
/// energy in pJ and leakage in nW
#[derive(Clone, Debug, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<(String, String)>,
    pub timing: Vec<TimingArc>,
    pub power: Vec<PowerArc>,
    pub leakage: Vec<(String, f64)>,
    pub max_transition: f64,
    pub max_capacitance: f64,
}

/// One measured output edge of one run
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub slew: f64,
}

/// The greatest delay and the greatest transition over the side states that
/// an arc allows, each with the state that gave it
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Worst<'a> {
    pub delay: (&'a str, f64),
    pub slew: (&'a str, f64),
}

/// Pick the greatest delay and, on its own, the greatest transition: the
/// state with the longer delay can have the sharper edge. On equal values
/// the first state is kept.
pub fn worst<'a>(candidates: impl IntoIterator<Item = (&'a str, Edge)>) -> Option<Worst<'a>> {
    let mut kept: Option<Worst> = None;
    for (label, edge) in candidates {
        let Some(worst) = kept.as_mut() else {
            kept = Some(Worst { delay: (label, edge.delay), slew: (label, edge.slew) });
            continue;
        };
        if edge.delay > worst.delay.1 {
            worst.delay = (label, edge.delay);
        }
        if edge.slew > worst.slew.1 {
            worst.slew = (label, edge.slew);
        }
    }
    kept
}

/// A session's runs of one cell, found by arc, side state, slew and load
struct Runs<'a> {
    cell: &'a Cell,
    session: &'a Session,
    cases: Vec<Case>,
    vdd: f64,
    context: &'a str,
}

impl Runs<'_> {
    fn find(&self, case: &Case, slew_factor: &str, load_factor: &str) -> Result<&Run, String> {
        let pin = &self.cell.inputs[case.pin];
        self.session
            .runs
            .iter()
            .find(|run| &run.pin == pin && run.label == case.label && run.slew_factor == slew_factor && run.load_factor == load_factor)
            .ok_or(format!("{}: no run of {pin} with the other inputs at {}", self.context, case.label))
    }

    /// A measure of a run, or an error that names the run
    fn get(&self, run: &Run, name: &str) -> Result<f64, String> {
        run.get(name).map_err(|error| format!("{}, {}: {error}", self.context, describe(run)))
    }

    /// The delay and transition of an output's edge in a run
    fn edge(&self, run: &Run, output: &str, edge: u32) -> Result<Edge, String> {
        let key = output.to_lowercase();
        Ok(Edge { delay: self.get(run, &format!("d{edge}_{key}"))?, slew: self.get(run, &format!("s{edge}_{key}"))? })
    }

    /// The cases of an input in which an output switches
    fn moving(&self, pin: usize, output: usize) -> Vec<&Case> {
        self.cases.iter().filter(|case| case.pin == pin && self.cell.switches(case, output)).collect()
    }
}

/// The slews (ns) and loads (pF) that index every table
struct Index {
    slews: Vec<f64>,
    loads: Vec<f64>,
}

impl Index {
    fn table(&self, values: Vec<Vec<f64>>) -> Table {
        Table { slews: self.slews.clone(), loads: self.loads.clone(), values }
    }
}

/// Leakage power in W by input state label, such as 011
type StatePower = BTreeMap<String, f64>;

/// Build a cell's tables from its session; `functions` are the outputs'
/// Liberty strings
pub fn build(cell: &Cell, functions: &[(String, String)], corner: &Corner, session: &Session, context: &str) -> Result<CellModel, String> {
    let runs = Runs { cell, session, cases: cell.cases(), vdd: corner.vdd, context };
    let index = index(&runs, corner)?;
    check_settled(&runs)?;
    let timing = timing_arcs(&runs, &index)?;
    let (leakage, state_power) = leakage(&runs)?;
    let power = power_arcs(&runs, &index, &state_power)?;
    let inputs = input_pins(&runs)?;
    Ok(CellModel {
        name: cell.name.clone(),
        inputs,
        outputs: functions.to_vec(),
        timing,
        power,
        leakage,
        max_transition: *index.slews.last().unwrap(),
        max_capacitance: *index.loads.last().unwrap(),
    })
}

/// The slews and loads that the session used, held to the corner's limits,
/// with every run on them
fn index(runs: &Runs, corner: &Corner) -> Result<Index, String> {
    let context = runs.context;
    let first = &runs.cases[0];
    let mut slews = Vec::new();
    for factor in SLEW_FACTORS {
        slews.push(runs.find(first, factor, LOAD_FACTORS[0])?.slew * 1e9);
    }
    let mut loads = Vec::new();
    for factor in LOAD_FACTORS {
        loads.push(runs.find(first, SLEW_FACTORS[0], factor)?.load * 1e12);
    }
    corner.check_indices(&slews, &loads).map_err(|error| format!("{context}: {error}"))?;
    for run in &runs.session.runs {
        let slew_index = SLEW_FACTORS.iter().position(|factor| *factor == run.slew_factor).ok_or(format!("{context}, {}: unknown slew factor", describe(run)))?;
        if (run.slew * 1e9 - slews[slew_index]).abs() > 1e-9 * slews[slew_index] {
            return Err(format!("{context}, {}: slew {} s differs from the index", describe(run), run.slew));
        }
        let load_index = LOAD_FACTORS.iter().position(|factor| *factor == run.load_factor).ok_or(format!("{context}, {}: unknown load factor", describe(run)))?;
        if (run.load * 1e12 - loads[load_index]).abs() > 1e-9 * loads[load_index] {
            return Err(format!("{context}, {}: load {} F differs from the index", describe(run), run.load));
        }
    }
    Ok(Index { slews, loads })
}

/// Every edge starts from the settled state before it, with the input and
/// the outputs on their rails, and every output settles on its rail after it
fn check_settled(runs: &Runs) -> Result<(), String> {
    let cell = runs.cell;
    let share = |level: f64, high: bool| (level - if high { runs.vdd } else { 0.0 }).abs() <= SETTLED_SHARE * runs.vdd;
    let rail = |high: bool| if high { runs.vdd } else { 0.0 };
    for case in &runs.cases {
        let pin = &cell.inputs[case.pin];
        for slew_factor in SLEW_FACTORS {
            for load_factor in LOAD_FACTORS {
                let run = runs.find(case, slew_factor, load_factor)?;
                let fail = |text: String| Err(format!("{}, {}: {text}", runs.context, describe(run)));
                for (edge, input_rises) in EDGES {
                    let name = if input_rises { "rise" } else { "fall" };
                    let level = runs.get(run, &format!("p{edge}_pin"))?;
                    if !share(level, !input_rises) {
                        return fail(format!("the {name} run starts with {pin} at {level:.4} V, not within 10% of {} V", rail(!input_rises)));
                    }
                    for (output, (port, _)) in cell.outputs.iter().enumerate() {
                        let (low, high) = cell.levels(case, output);
                        let (before, after) = if input_rises { (low, high) } else { (high, low) };
                        let key = port.to_lowercase();
                        let level = runs.get(run, &format!("b{edge}_{key}"))?;
                        if !share(level, before) {
                            return fail(format!("the {name} run starts with {port} at {level:.4} V, not within 10% of {} V", rail(before)));
                        }
                        let level = runs.get(run, &format!("l{edge}_{key}"))?;
                        if !share(level, after) {
                            return fail(format!("{port} is at {level:.4} V after edge {edge}, not within 10% of {} V", rail(after)));
                        }
                    }
                }
            }
        }
    }
    Ok(())
}

/// For each input, output and sense, the greatest delay and the greatest
/// transition over the side states at every point
fn timing_arcs(runs: &Runs, index: &Index) -> Result<Vec<TimingArc>, String> {
    let cell = runs.cell;
    let mut timing = Vec::new();
    for (pin_index, pin) in cell.inputs.iter().enumerate() {
        for (output_index, (output, _)) in cell.outputs.iter().enumerate() {
            for sense in [Sense::Positive, Sense::Negative] {
                let members: Vec<&Case> = runs
                    .moving(pin_index, output_index)
                    .into_iter()
                    .filter(|case| (cell.levels(case, output_index).1) == (sense == Sense::Positive))
                    .collect();
                if members.is_empty() {
                    continue;
                }
                // Edge 1 is the input's rise, edge 2 its fall
                let (rise_edge, fall_edge) = if sense == Sense::Positive { (1, 2) } else { (2, 1) };
                let mut tables = [(); 4].map(|_| vec![vec![0.0; LOAD_FACTORS.len()]; SLEW_FACTORS.len()]);
                for (row, slew_factor) in SLEW_FACTORS.iter().enumerate() {
                    for (column, load_factor) in LOAD_FACTORS.iter().enumerate() {
                        for (slot, edge) in [(0, rise_edge), (2, fall_edge)] {
                            let mut candidates = Vec::new();
                            for case in &members {
                                candidates.push((case.label.as_str(), runs.edge(runs.find(case, slew_factor, load_factor)?, output, edge)?));
                            }
                            let worst = worst(candidates).expect("members are not empty");
                            tables[slot][row][column] = worst.delay.1 * 1e9;
                            tables[slot + 1][row][column] = worst.slew.1 * 1e9;
                        }
                    }
                }
                let [cell_rise, rise_transition, cell_fall, fall_transition] = tables.map(|values| index.table(values));
                timing.push(TimingArc { pin: pin.clone(), output: output.clone(), sense, cell_rise, rise_transition, cell_fall, fall_transition });
            }
        }
    }
    Ok(timing)
}

/// Leakage in each input state, in nW by Liberty `when`, and in W by state
/// label: by Kirchhoff's current law the power that the sources deliver is
/// vdd times the current that returns through VGND, VNB and the inputs held low
fn leakage(runs: &Runs) -> Result<(Vec<(String, f64)>, StatePower), String> {
    let (cell, context) = (runs.cell, runs.context);
    let mut leakage = Vec::new();
    let mut state_power = BTreeMap::new();
    for leak in &runs.session.leakage {
        let mut amperes = 0.0;
        for (name, current) in &leak.currents {
            let port = name.strip_prefix("leak_v").ok_or(format!("{context}: unknown leakage current {name}"))?;
            if GROUND_SUPPLIES.iter().any(|supply| supply.eq_ignore_ascii_case(port)) {
                amperes += current;
            } else {
                let index = cell.inputs.iter().position(|input| input.eq_ignore_ascii_case(port)).ok_or(format!("{context}: unknown leakage current {name}"))?;
                if leak.label.as_bytes().get(index) == Some(&b'0') {
                    amperes += current;
                }
            }
        }
        for port in GROUND_SUPPLIES.iter().copied().chain(cell.inputs.iter().map(String::as_str)) {
            let name = format!("leak_v{}", port.to_lowercase());
            if !leak.currents.contains_key(&name) {
                return Err(format!("{context}: leakage with the inputs at {} has no {name}", leak.label));
            }
        }
        let when = cell
            .inputs
            .iter()
            .zip(leak.label.chars())
            .map(|(input, bit)| if bit == '1' { input.clone() } else { format!("!{input}") })
            .collect::<Vec<_>>()
            .join("&");
        state_power.insert(leak.label.clone(), runs.vdd * amperes);
        leakage.push((when, runs.vdd * amperes * 1e9));
    }
    Ok((leakage, state_power))
}

/// Energy of an edge of a run, in J, and the number of outputs that moved:
/// charge from the measured supplies over the span after the edge, less the
/// leakage in the state after the edge and the charge of every load that rose
fn edge_energy(runs: &Runs, state_power: &StatePower, case: &Case, run: &Run, edge: u32) -> Result<(f64, usize), String> {
    let (cell, vdd) = (runs.cell, runs.vdd);
    let mut levels = case.levels.clone();
    levels[case.pin] = edge == 1;
    let state = levels.iter().map(|&level| if level { '1' } else { '0' }).collect::<String>();
    let leak = *state_power.get(&state).ok_or(format!("{}: no leakage with the inputs at {state}", runs.context))?;
    let mut total = -leak * run.span;
    for supply in MEASURED_SUPPLIES {
        total += -vdd * runs.get(run, &format!("q{edge}_{}", supply.to_lowercase()))?;
    }
    let mut moved = 0;
    for output in 0..cell.outputs.len() {
        if cell.switches(case, output) {
            moved += 1;
            let (_, after_rise) = cell.levels(case, output);
            let rose = if edge == 1 { after_rise } else { !after_rise };
            if rose {
                total -= run.load * vdd * vdd;
            }
        }
    }
    Ok((total, moved))
}

/// Internal energy of each input and output, mean over the side states in
/// which the output makes the edge, each edge's energy shared among the
/// outputs that moved
fn power_arcs(runs: &Runs, index: &Index, state_power: &StatePower) -> Result<Vec<PowerArc>, String> {
    let cell = runs.cell;
    let mut power = Vec::new();
    for (pin_index, pin) in cell.inputs.iter().enumerate() {
        for (output_index, (output, _)) in cell.outputs.iter().enumerate() {
            let members = runs.moving(pin_index, output_index);
            if members.is_empty() {
                continue;
            }
            let mut rise = vec![vec![0.0; LOAD_FACTORS.len()]; SLEW_FACTORS.len()];
            let mut fall = rise.clone();
            for (row, slew_factor) in SLEW_FACTORS.iter().enumerate() {
                for (column, load_factor) in LOAD_FACTORS.iter().enumerate() {
                    let mut sums = [0.0, 0.0];
                    let mut counts = [0, 0];
                    for case in &members {
                        let run = runs.find(case, slew_factor, load_factor)?;
                        let (_, after_rise) = cell.levels(case, output_index);
                        for edge in [1, 2] {
                            let (total, moved) = edge_energy(runs, state_power, case, run, edge)?;
                            let output_rose = if edge == 1 { after_rise } else { !after_rise };
                            let slot = if output_rose { 0 } else { 1 };
                            sums[slot] += total / moved as f64;
                            counts[slot] += 1;
                        }
                    }
                    // Joules to pJ
                    rise[row][column] = sums[0] / counts[0] as f64 * 1e12;
                    fall[row][column] = sums[1] / counts[1] as f64 * 1e12;
                }
            }
            power.push(PowerArc { pin: pin.clone(), output: output.clone(), rise: index.table(rise), fall: index.table(fall) });
        }
    }
    Ok(power)
}

/// Pin capacitance: charge over swing at the middle point, mean over the
/// side states
fn input_pins(runs: &Runs) -> Result<Vec<InputPin>, String> {
    let middle = (SLEW_FACTORS[SLEW_FACTORS.len() / 2], LOAD_FACTORS[LOAD_FACTORS.len() / 2]);
    let mut inputs = Vec::new();
    for (pin_index, pin) in runs.cell.inputs.iter().enumerate() {
        let mut rise = 0.0;
        let mut fall = 0.0;
        let members: Vec<&Case> = runs.cases.iter().filter(|case| case.pin == pin_index).collect();
        for case in &members {
            let run = runs.find(case, middle.0, middle.1)?;
            // A source's current is positive into its + node, so a rising
            // input draws negative current from its source
            rise += -runs.get(run, "q1_pin")? / runs.vdd;
            fall += runs.get(run, "q2_pin")? / runs.vdd;
        }
        let count = members.len() as f64;
        inputs.push(InputPin { name: pin.clone(), rise_capacitance: rise / count * 1e12, fall_capacitance: fall / count * 1e12 });
    }
    Ok(inputs)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::cells::Logic;
    use crate::char::limits::{Corner, MAX_LOAD_PF};
    use crate::char::measure::{Leak, Run, Session};

    const FUNCTION: &str = "A&(B|C)";

    fn corner() -> Corner {
        Corner { name: "tt_025C_0v50".into(), process: "tt".into(), vdd: 0.5, temp: 25.0, half_period_ns: 2000.0 }
    }

    fn cell() -> Cell {
        let logic = Logic { inputs: ["A", "B", "C"].map(String::from).to_vec(), outputs: vec![("Y".into(), FUNCTION.into())] };
        Cell::new("osa_test", &logic, ".subckt osa_test A B C VGND VNB VPB VPWR Y\n").unwrap()
    }

    /// A session in which every delay is 100 ns plus 10 ns for each state
    /// step, so that the side state 11 is the slowest, while the output
    /// slew is 30 ns less 1 ns for each state step, so that the slowest
    /// state has the sharpest edge; the largest load is 16 fF
    fn session(cell: &Cell) -> Session {
        let mut runs = Vec::new();
        for case in cell.cases() {
            let state = u32::from_str_radix(&case.label, 2).unwrap() as f64;
            for slew_factor in SLEW_FACTORS {
                for load_factor in LOAD_FACTORS {
                    let slew = slew_factor.parse::<f64>().unwrap() * 40e-9;
                    let load = load_factor.parse::<f64>().unwrap() * 16e-15;
                    let mut values = BTreeMap::new();
                    let (low, high) = cell.levels(&case, 0);
                    let level = |up: bool| if up { 0.5 } else { 0.0 };
                    values.insert("b1_y".to_string(), level(low));
                    values.insert("l1_y".to_string(), level(high));
                    values.insert("b2_y".to_string(), level(high));
                    values.insert("l2_y".to_string(), level(low));
                    values.insert("p1_pin".to_string(), 0.0);
                    values.insert("p2_pin".to_string(), 0.5);
                    if cell.switches(&case, 0) {
                        for edge in [1, 2] {
                            values.insert(format!("d{edge}_y"), (100.0 + 10.0 * state + edge as f64) * 1e-9);
                            values.insert(format!("s{edge}_y"), (30.0 - state) * 1e-9);
                        }
                    }
                    // 3 fC from VPWR on each edge, none from VPB
                    for edge in [1, 2] {
                        values.insert(format!("q{edge}_vpwr"), -3e-15);
                        values.insert(format!("q{edge}_vpb"), 0.0);
                    }
                    values.insert("q1_pin".to_string(), -2e-15);
                    values.insert("q2_pin".to_string(), 1e-15);
                    runs.push(Run {
                        pin: cell.inputs[case.pin].clone(),
                        label: case.label.clone(),
                        slew_factor: slew_factor.to_string(),
                        load_factor: load_factor.to_string(),
                        slew,
                        load,
                        span: 1e-6,
                        values,
                    });
                }
            }
        }
        let mut leakage = Vec::new();
        for code in 0..8 {
            let label = format!("{code:03b}");
            let currents = BTreeMap::from([
                ("leak_vvgnd".to_string(), 10e-12),
                ("leak_vvnb".to_string(), 1e-12),
                ("leak_va".to_string(), 1e-12),
                ("leak_vb".to_string(), 1e-12),
                ("leak_vc".to_string(), 1e-12),
            ]);
            leakage.push(Leak { label, currents });
        }
        Session { own_slew: 40e-9, est_delay: 120e-9, largest_load: 16e-15, runs, leakage }
    }

    fn build(session: &Session) -> Result<CellModel, String> {
        let cell = cell();
        super::build(&cell, &[("Y".into(), FUNCTION.into())], &corner(), session, "osa_test at tt_025C_0v50")
    }

    #[test]
    fn tables_take_the_greatest_delay_and_transition_of_the_side_states() {
        let cell = cell();
        let built = build(&session(&cell)).unwrap();
        let arc = built.timing.iter().find(|arc| arc.pin == "A").unwrap();
        assert_eq!(arc.sense, Sense::Positive);
        // Side state 11 (B = C = 1) is the slowest of 01, 10 and 11; edge 1 is the rise
        assert!((arc.cell_rise.values[0][0] - 131.0).abs() < 1e-9, "{:?}", arc.cell_rise.values);
        assert!((arc.cell_fall.values[4][4] - 132.0).abs() < 1e-9);
        // State 01 has the slowest edge, 29 ns, against 27 ns in state 11
        assert!((arc.rise_transition.values[2][2] - 29.0).abs() < 1e-9, "{:?}", arc.rise_transition.values);
        assert!((arc.fall_transition.values[0][4] - 29.0).abs() < 1e-9);
        // B moves Y only with A = 1 and C = 0, the state 10 of its case
        let arc = built.timing.iter().find(|arc| arc.pin == "B").unwrap();
        assert!((arc.cell_rise.values[0][0] - 121.0).abs() < 1e-9);
        assert_eq!(built.timing.len(), 3);
        assert_eq!(arc.cell_rise.slews[4], 160.0);
        assert_eq!(arc.cell_rise.loads[4], 0.016);
    }

    #[test]
    fn energy_leakage_and_capacitance_follow_their_definitions() {
        let cell = cell();
        let built = build(&session(&cell)).unwrap();
        // Leakage: 0.5 V times VGND, VNB and each input held low
        let leak = |when: &str| built.leakage.iter().find(|(state, _)| state == when).unwrap().1;
        assert!((leak("!A&!B&!C") - 0.5 * 14e-12 * 1e9).abs() < 1e-12);
        assert!((leak("A&B&C") - 0.5 * 11e-12 * 1e9).abs() < 1e-12);
        // Energy of a rise of Y at 1 fF: 0.5 V x 3 fC, less 1 fF x 0.25 V2,
        // less the leakage over 1 us of the states after it (101, 110 and
        // 111: 6, 6 and 5.5 pW), averaged over those three side states
        let power = &built.power[0];
        let leakage = (6e-12 + 6e-12 + 5.5e-12) / 3.0;
        let expected = (0.5 * 3e-15 - leakage * 1e-6 - 1e-15 * 0.25) * 1e12;
        assert!((power.rise.values[0][0] - expected).abs() < 1e-9, "{} {expected}", power.rise.values[0][0]);
        // A rising input draws 2 fC, a falling one returns 1 fC, over 0.5 V
        let pin = built.inputs.iter().find(|pin| pin.name == "A").unwrap();
        assert!((pin.rise_capacitance - 4e-3).abs() < 1e-12);
        assert!((pin.fall_capacitance - 2e-3).abs() < 1e-12);
    }

    #[test]
    fn an_output_just_off_its_rail_fails() {
        let cell = cell();
        let mut session = session(&cell);
        let run = session.runs.iter_mut().find(|run| run.pin == "A" && run.label == "11").unwrap();
        run.values.insert("l1_y".into(), 0.5 - 0.0499);
        build(&session).unwrap();
        let run = session.runs.iter_mut().find(|run| run.pin == "A" && run.label == "11").unwrap();
        run.values.insert("l1_y".into(), 0.5 - 0.0501);
        let error = build(&session).unwrap_err();
        assert!(error.contains("osa_test at tt_025C_0v50, arc A with the other inputs at 11"), "{error}");
        assert!(error.contains("Y is at 0.4499 V after edge 1"), "{error}");
    }

    /// Set one measure of every run of A with the others at 11
    fn with(session: &Session, name: &str, value: f64) -> Session {
        let mut session = session.clone();
        for run in session.runs.iter_mut().filter(|run| run.pin == "A" && run.label == "11") {
            run.values.insert(name.into(), value);
        }
        session
    }

    #[test]
    fn an_edge_that_does_not_start_from_rest_fails() {
        let cell = cell();
        let session = session(&cell);
        // The fall run must start with A high, within 10% of 0.5 V
        build(&with(&session, "p2_pin", 0.5 - 0.0499)).unwrap();
        let error = build(&with(&session, "p2_pin", 0.5 - 0.0501)).unwrap_err();
        assert!(error.contains("osa_test at tt_025C_0v50, arc A with the other inputs at 11"), "{error}");
        assert!(error.contains("the fall run starts with A at 0.4499 V, not within 10% of 0.5 V"), "{error}");
        // An input low at the fall run's operating point, so no edge at all
        let error = build(&with(&session, "p2_pin", 0.0)).unwrap_err();
        assert!(error.contains("the fall run starts with A at 0.0000 V"), "{error}");
        // The rise run must start with A low
        build(&with(&session, "p1_pin", 0.0499)).unwrap();
        let error = build(&with(&session, "p1_pin", 0.0501)).unwrap_err();
        assert!(error.contains("the rise run starts with A at 0.0501 V, not within 10% of 0 V"), "{error}");
        // Y is high after the rise of A with B = C = 1, so the fall run must start there
        build(&with(&session, "b2_y", 0.5 - 0.0499)).unwrap();
        let error = build(&with(&session, "b2_y", 0.5 - 0.0501)).unwrap_err();
        assert!(error.contains("the fall run starts with Y at 0.4499 V, not within 10% of 0.5 V"), "{error}");
        let error = build(&with(&session, "b1_y", 0.0501)).unwrap_err();
        assert!(error.contains("the rise run starts with Y at 0.0501 V, not within 10% of 0 V"), "{error}");
        let mut missing = session.clone();
        missing.runs[0].values.remove("p2_pin");
        assert!(build(&missing).unwrap_err().contains("no measure p2_pin"));
    }

    #[test]
    fn a_missing_measure_or_state_fails() {
        let cell = cell();
        let mut session = session(&cell);
        let run = session.runs.iter_mut().find(|run| run.pin == "A" && run.label == "11").unwrap();
        run.values.remove("q1_vpwr");
        assert!(build(&session).unwrap_err().contains("no measure q1_vpwr"));
        let mut session = self::session(&cell);
        session.leakage[2].currents.remove("leak_vc");
        assert!(build(&session).unwrap_err().contains("leakage with the inputs at 010 has no leak_vc"));
        let mut session = self::session(&cell);
        session.leakage.pop();
        assert!(build(&session).unwrap_err().contains("no leakage with the inputs at 111"));
        let mut session = self::session(&cell);
        session.runs.iter_mut().for_each(|run| if run.slew_factor == "4" { run.slew = 1e-3 });
        assert!(build(&session).unwrap_err().contains("slew index"));
    }

    #[test]
    fn a_side_state_without_a_transition_fails() {
        let cell = cell();
        let mut session = session(&cell);
        let run = session.runs.iter_mut().find(|run| run.pin == "A" && run.label == "01").unwrap();
        run.values.remove("s1_y");
        let error = build(&session).unwrap_err();
        assert!(error.contains("arc A with the other inputs at 01"), "{error}");
        assert!(error.contains("no measure s1_y"), "{error}");
    }

    #[test]
    fn a_load_index_just_past_the_corner_is_refused() {
        let cell = cell();
        let largest = MAX_LOAD_PF * 1e-12;
        let scaled = |largest: f64| {
            let mut session = session(&cell);
            for run in &mut session.runs {
                run.load = run.load_factor.parse::<f64>().unwrap() * largest;
            }
            session
        };
        let built = build(&scaled(largest)).unwrap();
        assert!((built.max_capacitance - MAX_LOAD_PF).abs() < 1e-12);
        let error = build(&scaled(largest * 1.001)).unwrap_err();
        assert!(error.contains("load index"), "{error}");
    }

    #[test]
    fn a_run_off_its_load_index_is_refused() {
        let cell = cell();
        let mut session = session(&cell);
        let run = session.runs.iter_mut().find(|run| run.pin == "C" && run.load_factor == "0.5").unwrap();
        run.load *= 1.01;
        let error = build(&session).unwrap_err();
        assert!(error.contains("arc C"), "{error}");
        assert!(error.contains("differs from the index"), "{error}");
    }

    fn edge(delay: f64, slew: f64) -> Edge {
        Edge { delay, slew }
    }

    #[test]
    fn the_greatest_delay_and_transition_in_either_order() {
        // The slower state has the sharper edge
        for candidates in [[("01", edge(2.0, 5.0)), ("10", edge(3.0, 4.0))], [("10", edge(3.0, 4.0)), ("01", edge(2.0, 5.0))]] {
            let picked = worst(candidates).unwrap();
            assert_eq!(picked.delay, ("10", 3.0));
            assert_eq!(picked.slew, ("01", 5.0));
        }
        // The slower state has the slower edge too
        for candidates in [[("01", edge(2.0, 4.0)), ("10", edge(3.0, 5.0))], [("10", edge(3.0, 5.0)), ("01", edge(2.0, 4.0))]] {
            let picked = worst(candidates).unwrap();
            assert_eq!(picked.delay, ("10", 3.0));
            assert_eq!(picked.slew, ("10", 5.0));
        }
    }

    #[test]
    fn the_first_of_equals_is_kept_and_a_candidate_is_needed() {
        let picked = worst([("00", edge(1.0, 2.0)), ("11", edge(1.0, 2.0))]).unwrap();
        assert_eq!((picked.delay.0, picked.slew.0), ("00", "00"));
        assert!(worst(Vec::<(&str, Edge)>::new()).is_none());
    }
}
