//! One ngspice deck for each cell and corner

use std::fmt::Write;

use super::expr::Expr;
use super::limits::{Corner, Limits, MAX_LOAD_PF};
use super::run::{KIT, MODEL_LIBRARY};
use crate::cells::Logic;

/// Input slews of the tables, as multiples of the cell's own output slew
pub const SLEW_FACTORS: [&str; 5] = ["0.25", "0.5", "1", "2", "4"];

/// Output loads of the tables, as shares of the cell's largest load
pub const LOAD_FACTORS: [&str; 5] = ["0.0625", "0.125", "0.25", "0.5", "1"];

/// Load of the first estimate, in farads
pub const REFERENCE_LOAD: &str = "4e-15";

/// Load of the second estimate, in farads; the growth of the output slew
/// between the two sets the largest load
pub const SECOND_LOAD: &str = "16e-15";

/// Least number of time steps in an edge run: the largest step is the
/// run's stop time divided by this count
pub const POINTS: u32 = 500;

/// The input's two edges, each a run of its own from the operating point
/// of the level before it: the edge's number in the measure names and
/// whether the input rises
pub const EDGES: [(u32, bool); 2] = [(1, true), (2, false)];

/// A run lasts this many estimated delays for each edge, the delay taken
/// from the two estimates at the run's load, and never less than at the
/// reference load
pub const SETTLE_DELAYS: u32 = 4;

/// Supply ports and their level
pub const SUPPLIES: [(&str, bool); 4] = [("VGND", false), ("VNB", false), ("VPB", true), ("VPWR", true)];

/// Supplies whose charge is the cell's energy
pub const MEASURED_SUPPLIES: [&str; 2] = ["VPWR", "VPB"];

/// Sources at ground whose currents give the leakage
pub const GROUND_SUPPLIES: [&str; 2] = ["VGND", "VNB"];

/// A cell's ports and functions, checked against its netlist
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr)>,
}

impl Cell {
    /// Join a cell's logic with the port list of its extracted netlist
    pub fn new(name: &str, logic: &Logic, netlist: &str) -> Result<Cell, String> {
        if logic.inputs.is_empty() || logic.outputs.is_empty() {
            return Err(format!("{name}: a cell needs inputs and outputs to be characterised"));
        }
        let ports = subckt_ports(name, netlist)?;
        let mut outputs = Vec::new();
        for (output, function) in &logic.outputs {
            outputs.push((output.clone(), Expr::parse(function, &logic.inputs)?));
        }
        for port in &ports {
            let known = logic.inputs.contains(port)
                || logic.outputs.iter().any(|(output, _)| output == port)
                || SUPPLIES.iter().any(|(supply, _)| supply == port);
            if !known {
                return Err(format!("{name}: port {port} of the netlist is no input, output or supply"));
            }
        }
        let named = logic.inputs.iter().chain(logic.outputs.iter().map(|(output, _)| output)).map(String::as_str);
        for port in named.chain(SUPPLIES.iter().map(|(supply, _)| *supply)) {
            if !ports.iter().any(|known| known == port) {
                return Err(format!("{name}: the netlist has no port {port}"));
            }
        }
        Ok(Cell { name: name.to_string(), ports, inputs: logic.inputs.clone(), outputs })
    }

    /// Every input with every state of the other inputs, in a fixed order
    pub fn cases(&self) -> Vec<Case> {
        let others = self.inputs.len() - 1;
        let mut cases = Vec::new();
        for pin in 0..self.inputs.len() {
            for code in 0..1usize << others {
                let mut levels = Vec::new();
                let mut label = String::new();
                let mut bit = others;
                for input in 0..self.inputs.len() {
                    if input == pin {
                        levels.push(false);
                    } else {
                        bit -= 1;
                        let level = code >> bit & 1 == 1;
                        levels.push(level);
                        label.push(if level { '1' } else { '0' });
                    }
                }
                cases.push(Case { pin, levels, label });
            }
        }
        cases
    }

    /// An output's level before and after the case's input rises
    pub fn levels(&self, case: &Case, output: usize) -> (bool, bool) {
        let mut levels = case.levels.clone();
        levels[case.pin] = false;
        let before = self.outputs[output].1.eval(&levels);
        levels[case.pin] = true;
        (before, self.outputs[output].1.eval(&levels))
    }

    pub fn switches(&self, case: &Case, output: usize) -> bool {
        let (before, after) = self.levels(case, output);
        before != after
    }
}

/// One input toggled with the others held: its rise and fall are one run
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub pin: usize,
    pub levels: Vec<bool>,
    /// The other inputs' levels in input order, as 0 and 1
    pub label: String,
}

/// Ports of the cell's .subckt line and its continuation lines, in order
pub fn subckt_ports(name: &str, netlist: &str) -> Result<Vec<String>, String> {
    let mut lines = netlist.lines().peekable();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name) {
            let mut ports: Vec<String> = words.map(str::to_string).collect();
            while let Some(more) = lines.next_if(|next| next.starts_with('+')) {
                ports.extend(more[1..].split_whitespace().map(str::to_string));
            }
            return Ok(ports);
        }
    }
    Err(format!("the netlist has no .subckt {name}"))
}

/// A number in SPICE form with no loss
fn spice(value: f64) -> String {
    format!("{value:e}")
}

fn source(port: &str) -> String {
    format!("v{}", port.to_lowercase())
}

fn load(port: &str) -> String {
    format!("cload_{}", port.to_lowercase())
}

/// A pulse vector that holds one level
fn held(level: f64) -> String {
    format!("[ {0} {0} 0 1 1 1 4 ]", spice(level))
}

/// Write the deck of one cell at one corner; the netlist is included from
/// its path and named by its hash, so that a stale session can be told
pub fn write(cell: &Cell, corner: &Corner, limits: &Limits, pdk_root: &str, netlist_path: &str, netlist_hash: u64) -> String {
    let vdd = corner.vdd;
    let mut deck = String::new();
    let line = |deck: &mut String, text: &str| {
        deck.push_str(text);
        deck.push('\n');
    };

    // Title and models
    writeln!(deck, "* {} characterisation at {}", cell.name, corner.name).unwrap();
    line(&mut deck, "* Written by osa char; the netlist is the one that signoff extract wrote");
    writeln!(deck, "* netlist {netlist_path} fnv64 {netlist_hash:016x}").unwrap();
    line(&mut deck, "");
    line(&mut deck, "* Models and conditions");
    writeln!(deck, ".lib {pdk_root}/{KIT}/{MODEL_LIBRARY} {}", corner.process).unwrap();
    writeln!(deck, ".option {}", limits.options).unwrap();
    writeln!(deck, ".temp {}", corner.temp).unwrap();
    line(&mut deck, "");

    // Cell, supplies, inputs and loads
    line(&mut deck, "* Cell");
    writeln!(deck, ".include \"{netlist_path}\"").unwrap();
    writeln!(deck, "xdut {} {}", cell.ports.join(" "), cell.name).unwrap();
    line(&mut deck, "");
    line(&mut deck, "* Supplies");
    for (supply, high) in SUPPLIES {
        writeln!(deck, "{} {supply} 0 {}", source(supply), if high { spice(vdd) } else { "0".into() }).unwrap();
    }
    line(&mut deck, "");
    line(&mut deck, "* Inputs, held low until a run moves them");
    for input in &cell.inputs {
        writeln!(deck, "{} {input} 0 pulse(0 0 0 1 1 1 4)", source(input)).unwrap();
    }
    line(&mut deck, "");
    line(&mut deck, "* Loads");
    for (output, _) in &cell.outputs {
        writeln!(deck, "{} {output} 0 {REFERENCE_LOAD}", load(output)).unwrap();
    }
    line(&mut deck, "");

    line(&mut deck, ".control");
    let mut saved: Vec<String> = cell.inputs.iter().chain(cell.outputs.iter().map(|(output, _)| output)).map(|port| format!("v({port})")).collect();
    saved.extend(MEASURED_SUPPLIES.iter().chain(GROUND_SUPPLIES.iter()).map(|supply| format!("i({})", source(supply))));
    saved.extend(cell.inputs.iter().map(|input| format!("i({})", source(input))));
    writeln!(deck, "save {}", saved.join(" ")).unwrap();
    line(&mut deck, "");

    // First estimate: the case that moves the most outputs, a short ramp
    // and the corner's half period between edges, at the reference load and
    // at the second load
    let cases = cell.cases();
    let estimate = cases
        .iter()
        .enumerate()
        .max_by_key(|(index, case)| ((0..cell.outputs.len()).filter(|&output| cell.switches(case, output)).count(), std::cmp::Reverse(*index)))
        .map(|(_, case)| case.clone())
        .expect("a cell has inputs");
    let half_period = corner.half_period_ns * 1e-9;
    let listed = |names: &[String]| names.iter().map(|name| format!("{name}=$&{name}")).collect::<Vec<_>>().join(" ");
    let variables = |names: &[String]| names.iter().map(|name| format!("${name}")).collect::<Vec<_>>().join(" ");
    let moved: Vec<String> = (0..cell.outputs.len())
        .filter(|&output| cell.switches(&estimate, output))
        .map(|output| cell.outputs[output].0.to_lowercase())
        .collect();
    for (word, prefix, cap) in [("estimate", "est_", REFERENCE_LOAD), ("estimate2", "est2_", SECOND_LOAD)] {
        writeln!(deck, "* First estimate at {cap} F").unwrap();
        hold_side_inputs(&mut deck, cell, &estimate, vdd);
        writeln!(deck, "let ramp = {}", spice(half_period / 1000.0)).unwrap();
        writeln!(deck, "let span = {}", spice(half_period)).unwrap();
        writeln!(deck, "let t0 = {}", spice(half_period / 100.0)).unwrap();
        timing_lets(&mut deck);
        for (output, _) in &cell.outputs {
            writeln!(deck, "alter {} = {cap}", load(output)).unwrap();
        }
        let mut delays = Vec::new();
        let mut slews = Vec::new();
        for (edge, input_rises) in EDGES {
            edge_pulse(&mut deck, cell, &estimate, input_rises, vdd);
            line(&mut deck, "tran $&tstep $&tstop 0 $&tstep");
            let mut names = Vec::new();
            for output in 0..cell.outputs.len() {
                if cell.switches(&estimate, output) {
                    for (name, kind) in edge_measures(&mut deck, cell, &estimate, output, edge, vdd, prefix) {
                        names.push(name.clone());
                        if kind == 'd' { delays.push(name) } else { slews.push(name) }
                    }
                }
            }
            // Keep the measures as variables, since the run's plot is destroyed
            writeln!(deck, "echo \"{word} {}\"", listed(&names)).unwrap();
            for name in &names {
                writeln!(deck, "set {name} = \"$&{name}\"").unwrap();
            }
            line(&mut deck, "destroy all");
        }
        writeln!(deck, "compose est_delays values {}", variables(&delays)).unwrap();
        writeln!(deck, "compose est_slews values {}", variables(&slews)).unwrap();
        line(&mut deck, "let own = mean(est_slews)");
        line(&mut deck, "let longest = vecmax(est_delays)");
        writeln!(deck, "set {prefix}slew = \"$&own\"").unwrap();
        writeln!(deck, "set {prefix}delay = \"$&longest\"").unwrap();
        for key in &moved {
            writeln!(deck, "let own_{key} = (${prefix}s1_{key} + ${prefix}s2_{key}) / 2").unwrap();
            writeln!(deck, "set {prefix}slew_{key} = \"$&own_{key}\"").unwrap();
        }
        line(&mut deck, "destroy all");
        line(&mut deck, "");
    }

    // Scale of the runs: the largest load is the least at which an output's
    // slew, on the line through its two estimates, reaches the largest slew
    // index; the run length follows the delay on the same kind of line
    let largest_factor = SLEW_FACTORS[SLEW_FACTORS.len() - 1];
    let max_load = spice(MAX_LOAD_PF * 1e-12);
    writeln!(deck, "* Largest load and run length from the two estimates").unwrap();
    writeln!(deck, "let grown = {SECOND_LOAD} - {REFERENCE_LOAD}").unwrap();
    writeln!(deck, "let largest = {max_load}").unwrap();
    for key in &moved {
        write!(
            deck,
            "let slope = ($est2_slew_{key} - $est_slew_{key}) / grown
if slope <= 0
  echo \"Error: the slew of {key} in the first estimate does not grow with its load\"
  quit
end
let reach = {REFERENCE_LOAD} + ({largest_factor} * $est_slew - $est_slew_{key}) / slope
if reach < largest
  let largest = reach
end
"
        )
        .unwrap();
    }
    write!(
        deck,
        "if largest <= 0
  echo \"Error: an output of the first estimate is slower than the largest slew index\"
  quit
end
let delay_slope = ($est2_delay - $est_delay) / grown
if delay_slope < 0
  let delay_slope = 0
end
set own_slew = \"$est_slew\"
set est_delay = \"$est_delay\"
set largest_load = \"$&largest\"
set delay_slope = \"$&delay_slope\"
echo \"scale own_slew=$own_slew est_delay=$est_delay largest_load=$largest_load delay_slope=$delay_slope\"

"
    )
    .unwrap();

    // Every case over every slew and load, each edge from the settled
    // state before it
    for case in &cases {
        let pin = &cell.inputs[case.pin];
        writeln!(deck, "* {pin} with the other inputs at {}", case.label).unwrap();
        hold_side_inputs(&mut deck, cell, case, vdd);
        writeln!(deck, "foreach slew_factor {}", SLEW_FACTORS.join(" ")).unwrap();
        writeln!(deck, "foreach load_factor {}", LOAD_FACTORS.join(" ")).unwrap();
        line(&mut deck, "let slew = $slew_factor * $own_slew");
        line(&mut deck, "let ramp = slew / 0.6");
        line(&mut deck, "let cap = $load_factor * $largest_load");
        writeln!(deck, "let grow = (cap - {REFERENCE_LOAD}) * (cap gt {REFERENCE_LOAD})").unwrap();
        writeln!(deck, "let span = ramp + {SETTLE_DELAYS} * ($est_delay + $delay_slope * grow)").unwrap();
        line(&mut deck, "let t0 = span / 20");
        timing_lets(&mut deck);
        for (output, _) in &cell.outputs {
            writeln!(deck, "alter {} = $&cap", load(output)).unwrap();
        }
        writeln!(deck, "echo \"run {pin} {} $slew_factor $load_factor slew=$&slew load=$&cap span=$&span\"", case.label).unwrap();
        for (edge, input_rises) in EDGES {
            edge_pulse(&mut deck, cell, case, input_rises, vdd);
            line(&mut deck, "tran $&tstep $&tstop 0 $&tstep");
            let mut names = Vec::new();
            for output in 0..cell.outputs.len() {
                if cell.switches(case, output) {
                    names.extend(edge_measures(&mut deck, cell, case, output, edge, vdd, "").into_iter().map(|(name, _)| name));
                }
                let port = &cell.outputs[output].0;
                let key = port.to_lowercase();
                writeln!(deck, "meas tran b{edge}_{key} find v({port}) at=$&tbefore").unwrap();
                writeln!(deck, "meas tran l{edge}_{key} find v({port}) at=$&t1").unwrap();
                names.extend([format!("b{edge}_{key}"), format!("l{edge}_{key}")]);
            }
            writeln!(deck, "meas tran p{edge}_pin find v({pin}) at=$&tbefore").unwrap();
            names.push(format!("p{edge}_pin"));
            for supply in MEASURED_SUPPLIES {
                let key = supply.to_lowercase();
                writeln!(deck, "meas tran q{edge}_{key} integ i({}) from=$&t0 to=$&t1", source(supply)).unwrap();
                names.push(format!("q{edge}_{key}"));
            }
            writeln!(deck, "meas tran q{edge}_pin integ i({}) from=$&t0 to=$&t1", source(pin)).unwrap();
            names.push(format!("q{edge}_pin"));
            writeln!(deck, "echo \"{} {}\"", if input_rises { "rise" } else { "fall" }, listed(&names)).unwrap();
            line(&mut deck, "destroy all");
        }
        line(&mut deck, "end");
        line(&mut deck, "end");
        line(&mut deck, "");
    }

    // Leakage in every input state, from the currents that return to
    // ground: at ss, -40 C the VPB branch current is at the solver's
    // roundoff (-0.8 fA with KLU, +1.0 fA with Sparse in one state), while
    // the ground-side currents agree to 1%
    line(&mut deck, "* Leakage in every input state");
    line(&mut deck, "echo \"leakage\"");
    for code in 0..1usize << cell.inputs.len() {
        let mut label = String::new();
        for (index, input) in cell.inputs.iter().enumerate() {
            let high = code >> (cell.inputs.len() - 1 - index) & 1 == 1;
            label.push(if high { '1' } else { '0' });
            writeln!(deck, "alter @{}[pulse] = {}", source(input), held(if high { vdd } else { 0.0 })).unwrap();
        }
        line(&mut deck, "op");
        let mut names = Vec::new();
        for port in GROUND_SUPPLIES.iter().map(|supply| supply.to_string()).chain(cell.inputs.iter().cloned()) {
            let name = format!("leak_{}", source(&port));
            writeln!(deck, "let {name} = i({})", source(&port)).unwrap();
            names.push(name);
        }
        writeln!(deck, "echo \"leak {label} {}\"", listed(&names)).unwrap();
        line(&mut deck, "destroy all");
    }
    line(&mut deck, "echo \"done\"");
    line(&mut deck, ".endc");
    line(&mut deck, ".end");
    deck
}

/// Hold every input but the case's own at its level
fn hold_side_inputs(deck: &mut String, cell: &Cell, case: &Case, vdd: f64) {
    for (index, input) in cell.inputs.iter().enumerate() {
        let level = if index != case.pin && case.levels[index] { vdd } else { 0.0 };
        writeln!(deck, "alter @{}[pulse] = {}", source(input), held(level)).unwrap();
    }
}

/// Edge times of a run from its ramp, span and start: the input moves at
/// t0 and holds its new level to the end, and the output levels are taken
/// one span later, at t1, just before the stop time
fn timing_lets(deck: &mut String) {
    for text in ["let t1 = t0 + span", "let tbefore = t0 / 2"] {
        deck.push_str(text);
        deck.push('\n');
    }
    writeln!(deck, "let tstep = t1 / {POINTS}").unwrap();
    for text in ["let tstop = t1 + tstep", "let hold = tstop", "let period = 4 * tstop"] {
        deck.push_str(text);
        deck.push('\n');
    }
}

/// The case's input from its level before the edge: the run's operating
/// point is the settled state of the vector before it
fn edge_pulse(deck: &mut String, cell: &Cell, case: &Case, input_rises: bool, vdd: f64) {
    let (before, after) = if input_rises { ("0".to_string(), spice(vdd)) } else { (spice(vdd), "0".to_string()) };
    writeln!(deck, "alter @{}[pulse] = [ {before} {after} $&t0 $&ramp $&ramp $&hold $&period ]", source(&cell.inputs[case.pin])).unwrap();
}

/// Delay and slew measures of one output on one edge of a case; returns
/// the names with 'd' for a delay and 's' for a slew
fn edge_measures(deck: &mut String, cell: &Cell, case: &Case, output: usize, edge: u32, vdd: f64, prefix: &str) -> Vec<(String, char)> {
    let pin = &cell.inputs[case.pin];
    let port = &cell.outputs[output].0;
    let key = port.to_lowercase();
    let (_, after_rise) = cell.levels(case, output);
    let input_rises = edge == 1;
    let half = spice(vdd / 2.0);
    let low = spice(vdd * 0.2);
    let high = spice(vdd * 0.8);
    let output_rises = after_rise == input_rises;
    let input_edge = if input_rises { "rise" } else { "fall" };
    let output_edge = if output_rises { "rise" } else { "fall" };
    let (first, second) = if output_rises { (&low, &high) } else { (&high, &low) };
    let delay = format!("{prefix}d{edge}_{key}");
    let slew = format!("{prefix}s{edge}_{key}");
    writeln!(deck, "meas tran {delay} trig v({pin}) val={half} {input_edge}=1 targ v({port}) val={half} {output_edge}=1 td=$&t0").unwrap();
    writeln!(deck, "meas tran {slew} trig v({port}) val={first} {output_edge}=1 td=$&t0 targ v({port}) val={second} {output_edge}=1 td=$&t0").unwrap();
    vec![(delay, 'd'), (slew, 's')]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::logic;

    const NETLIST: &str = ".subckt osa_fa_mirror_1 A B CIN VGND VNB VPB VPWR COUT S\n.ends\n";

    fn cell() -> Cell {
        Cell::new("osa_fa_mirror_1", &logic("osa_fa_mirror_1").unwrap(), NETLIST).unwrap()
    }

    #[test]
    fn cases_cover_every_side_state() {
        let cell = cell();
        let cases = cell.cases();
        assert_eq!(cases.len(), 12);
        assert_eq!(cases[1].label, "01");
        assert_eq!(cases[1].levels, vec![false, false, true]);
        // CIN with A = 1 and B = 0 moves both outputs; with A = B = 1 only S
        let both = cases.iter().find(|case| case.pin == 2 && case.label == "10").unwrap();
        assert!(cell.switches(both, 0) && cell.switches(both, 1));
        let sum_only = cases.iter().find(|case| case.pin == 2 && case.label == "11").unwrap();
        assert!(!cell.switches(sum_only, 0) && cell.switches(sum_only, 1));
    }

    #[test]
    fn the_estimate_runs_at_two_loads_and_scales_the_load_axis() {
        let corner = Corner { name: "ss_n40C_0v50".into(), process: "ss".into(), vdd: 0.5, temp: -40.0, half_period_ns: 200000.0 };
        let limits = Limits { corners: vec![corner.clone()], options: "gmin=1e-18".into(), init: Vec::new() };
        let deck = write(&cell(), &corner, &limits, "/opt/pdk", "cell.spice", 1);
        assert!(deck.contains(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"), "{deck}");
        for load in [REFERENCE_LOAD, SECOND_LOAD] {
            assert_eq!(deck.matches(&format!("alter cload_cout = {load}\n")).count(), 1, "{load}");
        }
        // Each output's own line, the least of their reaches, at most 100 fF
        assert!(deck.contains("let largest = 1e-13\n"), "{deck}");
        for key in ["cout", "s"] {
            assert!(deck.contains(&format!("let own_{key} = ($est_s1_{key} + $est_s2_{key}) / 2")));
            assert!(deck.contains(&format!("let slope = ($est2_slew_{key} - $est_slew_{key}) / grown")));
            assert!(deck.contains(&format!("let reach = 4e-15 + (4 * $est_slew - $est_slew_{key}) / slope")));
        }
        assert_eq!(deck.matches("if slope <= 0").count(), 2);
        assert!(deck.contains("if largest <= 0"));
        assert_eq!(deck.matches("foreach load_factor 0.0625 0.125 0.25 0.5 1\n").count(), cell().cases().len());
        assert!(deck.contains("let cap = $load_factor * $largest_load"));
    }

    #[test]
    fn every_edge_runs_from_the_level_before_it() {
        let corner = Corner { name: "tt_025C_0v50".into(), process: "tt".into(), vdd: 0.5, temp: 25.0, half_period_ns: 2000.0 };
        let limits = Limits { corners: vec![corner.clone()], options: "gmin=1e-18".into(), init: Vec::new() };
        let deck = write(&cell(), &corner, &limits, "/opt/pdk", "cell.spice", 1);

        // Two estimates and twelve cases, each with a run for each edge
        assert_eq!(deck.matches("tran $&tstep $&tstop 0 $&tstep\n").count(), 2 * 2 + 12 * 2);

        // CIN with A = 1 and B = 0: the rise from its operating point with
        // CIN low, then the fall from its operating point with CIN high
        let case = &deck[deck.find("* CIN with the other inputs at 10\n").unwrap()..];
        let case = &case[..case.find("end\nend\n").unwrap()];
        let rise = case.find("alter @vcin[pulse] = [ 0 5e-1 $&t0 $&ramp $&ramp $&hold $&period ]").unwrap();
        let fall = case.find("alter @vcin[pulse] = [ 5e-1 0 $&t0 $&ramp $&ramp $&hold $&period ]").unwrap();
        assert!(rise < fall);
        let between = &case[rise..fall];
        assert!(between.contains("meas tran d1_cout trig v(CIN) val=2.5e-1 rise=1 targ v(COUT) val=2.5e-1 rise=1 td=$&t0"), "{between}");
        assert!(between.contains("echo \"rise ") && between.contains("destroy all"));
        let after = &case[fall..];
        assert!(after.contains("meas tran d2_cout trig v(CIN) val=2.5e-1 fall=1 targ v(COUT) val=2.5e-1 fall=1 td=$&t0"), "{after}");
        assert!(after.contains("meas tran p2_pin find v(CIN) at=$&tbefore"));
        assert!(after.contains("meas tran b2_s find v(S) at=$&tbefore"));
        assert!(after.contains("meas tran q2_vpwr integ i(vvpwr) from=$&t0 to=$&t1"));
        assert!(after.contains("echo \"fall "));

        // The input holds its new level past the stop time
        assert!(deck.contains("let tstop = t1 + tstep\nlet hold = tstop\n"), "{deck}");
    }

    #[test]
    fn ports_must_match_the_netlist() {
        let logic = logic("osa_fa_mirror_1").unwrap();
        let error = Cell::new("osa_fa_mirror_1", &logic, ".subckt osa_fa_mirror_1 A B VGND VNB VPB VPWR COUT S\n").unwrap_err();
        assert!(error.contains("no port CIN"), "{error}");
        let error = Cell::new("osa_fa_mirror_1", &logic, ".subckt osa_fa_mirror_1 A B CIN X VGND VNB VPB VPWR COUT S\n").unwrap_err();
        assert!(error.contains("port X"), "{error}");
        let error = Cell::new("osa_fa_mirror_1", &logic, "* empty\n").unwrap_err();
        assert!(error.contains("no .subckt"), "{error}");
        let split = ".subckt osa_fa_mirror_1 A B CIN\n+ VGND VNB VPB VPWR\n+ COUT S\nX0 a b c d nfet\n";
        assert_eq!(Cell::new("osa_fa_mirror_1", &logic, split).unwrap().ports.len(), 9);
    }
}
