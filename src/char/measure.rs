//! Reader of a characterisation session's ngspice log

use std::collections::BTreeMap;

/// What one session printed
#[derive(Clone, Debug, PartialEq)]
pub struct Session {
    pub own_slew: f64,
    pub est_delay: f64,
    /// Largest load of the tables, in farads
    pub largest_load: f64,
    pub runs: Vec<Run>,
    pub leakage: Vec<Leak>,
}

/// One toggle of an input at one slew and load
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub pin: String,
    pub label: String,
    pub slew_factor: String,
    pub load_factor: String,
    /// Input slew in seconds and load in farads
    pub slew: f64,
    pub load: f64,
    pub span: f64,
    pub values: BTreeMap<String, f64>,
}

impl Run {
    pub fn get(&self, name: &str) -> Result<f64, String> {
        self.values.get(name).copied().ok_or_else(|| format!("no measure {name}"))
    }
}

/// Currents of the measured sources in one input state
#[derive(Clone, Debug, PartialEq)]
pub struct Leak {
    pub label: String,
    pub currents: BTreeMap<String, f64>,
}

/// The runs that a session must print: pin and label of each case, with
/// every slew factor and load factor
pub struct Expected<'a> {
    pub cases: Vec<(String, String)>,
    pub slew_factors: &'a [&'a str],
    pub load_factors: &'a [&'a str],
    pub inputs: usize,
}

/// Whether an ngspice line reports a failed analysis or measure
fn failure(text: &str) -> bool {
    let lower = text.to_lowercase();
    ["failed!", "fatal", "timestep too small", "aborted", "transient solution failed"].iter().any(|phrase| lower.contains(phrase))
        || lower.starts_with("error")
}

/// Read a session's standard output and standard error; `context` names
/// the cell and corner in errors. ngspice buffers its standard output and
/// not its standard error, so only the output's order places a failure in
/// a run, and the first error line is quoted beside it.
pub fn parse(log: &str, errors: &str, context: &str, expected: &Expected) -> Result<Session, String> {
    let first_error = errors.lines().map(str::trim).find(|text| failure(text));
    let detail = first_error.map(|text| format!(" (standard error: '{text}')")).unwrap_or_default();
    let mut place = "before the first run".to_string();
    let mut scale: Option<(f64, f64, f64)> = None;
    let mut runs: Vec<Run> = Vec::new();
    let mut open_run: Option<Run> = None;
    let mut leakage = Vec::new();
    let mut done = false;

    for line in log.lines() {
        let text = line.trim();
        if failure(text) {
            return Err(format!("{context}, {place}: ngspice says '{text}'{detail}"));
        }
        let Some((word, rest)) = text.split_once(' ') else {
            match text {
                "done" => done = true,
                "leakage" => {
                    if let Some(run) = &open_run {
                        return Err(format!("{context}, {}: no measures before the leakage runs", describe(run)));
                    }
                    place = "the leakage runs".to_string();
                }
                _ => {}
            }
            continue;
        };
        match word {
            "estimate" | "estimate2" => {
                place = "the first estimate".to_string();
                pairs(rest).map_err(|error| format!("{context}, {place}: {error}"))?;
            }
            "scale" => {
                let values = pairs(rest).map_err(|error| format!("{context}, the first estimate: {error}"))?;
                let value = |name: &str| values.get(name).copied().ok_or(format!("{context}, the first estimate: no {name}"));
                scale = Some((value("own_slew")?, value("est_delay")?, value("largest_load")?));
            }
            "run" => {
                if let Some(run) = &open_run {
                    let missing = if run.values.is_empty() { "no measures" } else { "no fall" };
                    return Err(format!("{context}, {}: {missing} before the next run", describe(run)));
                }
                let fields: Vec<&str> = rest.split_whitespace().collect();
                if fields.len() != 7 {
                    return Err(format!("{context}: garbled run line '{text}'"));
                }
                let values = pairs(&fields[4..].join(" ")).map_err(|error| format!("{context}: run line '{text}': {error}"))?;
                let value = |name: &str| values.get(name).copied().ok_or(format!("{context}: run line '{text}' has no {name}"));
                let run = Run {
                    pin: fields[0].to_string(),
                    label: fields[1].to_string(),
                    slew_factor: fields[2].to_string(),
                    load_factor: fields[3].to_string(),
                    slew: value("slew")?,
                    load: value("load")?,
                    span: value("span")?,
                    values: BTreeMap::new(),
                };
                place = format!("{}, rise run", describe(&run));
                open_run = Some(run);
            }
            "rise" => {
                let Some(run) = open_run.as_mut() else {
                    return Err(format!("{context}, {place}: measures of a rise with no run"));
                };
                if !run.values.is_empty() {
                    return Err(format!("{context}, {place}: a second rise before the fall"));
                }
                run.values = pairs(rest).map_err(|error| format!("{context}, {place}: {error}"))?;
                place = format!("{}, fall run", describe(run));
            }
            "fall" => {
                let Some(mut run) = open_run.take() else {
                    return Err(format!("{context}, {place}: measures of a fall with no run"));
                };
                if run.values.is_empty() {
                    return Err(format!("{context}, {place}: a fall before the rise"));
                }
                for (name, value) in pairs(rest).map_err(|error| format!("{context}, {place}: {error}"))? {
                    if run.values.insert(name.clone(), value).is_some() {
                        return Err(format!("{context}, {place}: measure {name} printed by both runs"));
                    }
                }
                runs.push(run);
            }
            "leak" => {
                let (label, rest) = rest.split_once(' ').ok_or(format!("{context}: garbled leakage line '{text}'"))?;
                place = format!("leakage with the inputs at {label}");
                let currents = pairs(rest).map_err(|error| format!("{context}, {place}: {error}"))?;
                leakage.push(Leak { label: label.to_string(), currents });
            }
            _ => {}
        }
    }

    if let Some(run) = open_run {
        return Err(format!("{context}, {}: ngspice stopped before the measures{detail}", describe(&run)));
    }
    if !done {
        return Err(format!("{context}: ngspice stopped early, {place}{detail}"));
    }
    if let Some(text) = first_error {
        return Err(format!("{context}: ngspice says '{text}' on its standard error, in a run that its output does not name"));
    }
    let (own_slew, est_delay, largest_load) = scale.ok_or(format!("{context}: no first estimate"))?;

    // Every planned run once, and every input state
    let mut seen = BTreeMap::new();
    for run in &runs {
        let key = (run.pin.clone(), run.label.clone(), run.slew_factor.clone(), run.load_factor.clone());
        if seen.insert(key, ()).is_some() {
            return Err(format!("{context}, {}: printed twice", describe(run)));
        }
    }
    for (pin, label) in &expected.cases {
        for slew_factor in expected.slew_factors {
            for load_factor in expected.load_factors {
                let key = (pin.clone(), label.clone(), slew_factor.to_string(), load_factor.to_string());
                if !seen.contains_key(&key) {
                    return Err(format!("{context}: no run of {pin} with the other inputs at {label}, slew factor {slew_factor}, load factor {load_factor}"));
                }
            }
        }
    }
    let planned = expected.cases.len() * expected.slew_factors.len() * expected.load_factors.len();
    if runs.len() != planned {
        return Err(format!("{context}: {} runs printed where {planned} were planned", runs.len()));
    }
    let width = expected.inputs;
    let count = 1usize << width;
    let mut states = std::collections::BTreeSet::new();
    for leak in &leakage {
        let binary = leak.label.len() == width && leak.label.chars().all(|bit| bit == '0' || bit == '1');
        if !binary || !states.insert(leak.label.clone()) {
            return Err(format!("{context}: leakage state '{}' is garbled or printed twice", leak.label));
        }
    }
    if leakage.len() != count {
        return Err(format!("{context}: leakage in {} input states, {count} expected", leakage.len()));
    }
    Ok(Session { own_slew, est_delay, largest_load, runs, leakage })
}

pub fn describe(run: &Run) -> String {
    format!("arc {} with the other inputs at {}, slew factor {}, load factor {}", run.pin, run.label, run.slew_factor, run.load_factor)
}

/// name=value pairs; an empty or unreadable value is an error
fn pairs(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    for field in text.split_whitespace() {
        let (name, value) = field.split_once('=').ok_or(format!("garbled field '{field}'"))?;
        if value.is_empty() {
            return Err(format!("missing measure {name}"));
        }
        let number: f64 = value.parse().map_err(|_| format!("measure {name} is not a number: '{value}'"))?;
        if !number.is_finite() {
            return Err(format!("measure {name} is not finite: '{value}'"));
        }
        values.insert(name.to_string(), number);
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEW_FACTORS: [&str; 1] = ["1"];
    const LOAD_FACTORS: [&str; 1] = ["0.25"];

    fn expected() -> Expected<'static> {
        Expected { cases: vec![("A".into(), "01".into())], slew_factors: &SLEW_FACTORS, load_factors: &LOAD_FACTORS, inputs: 1 }
    }

    const LOG: &str = "\
Circuit: * osa_fa_mirror_1 characterisation
estimate est_d1_cout=1.2E-07 est_s1_cout=5E-08
estimate2 est2_d1_cout=1.5E-07 est2_s1_cout=8E-08
scale own_slew=5E-08 est_delay=1.2E-07 largest_load=2.4E-14 delay_slope=2.5E+00
run A 01 1 0.25 slew=5E-08 load=6E-15 span=1E-06
No. of Data Rows : 1125
d1_s            =  2.0e-07 targ=  3.0e-07 trig=  1.0e-07
rise d1_s=2.1E-07 s1_s=6E-08
fall d2_s=3.1E-07 s2_s=7E-08
leakage
leak 0 leak_vvpwr=-4E-11
leak 1 leak_vvpwr=-3E-11
done
";

    #[test]
    fn reads_a_whole_session() {
        let session = parse(LOG, "", "cell at tt", &expected()).unwrap();
        assert_eq!(session.own_slew, 5e-8);
        assert_eq!(session.runs[0].get("d1_s").unwrap(), 2.1e-7);
        assert_eq!(session.runs[0].get("s2_s").unwrap(), 7e-8);
        assert_eq!(session.runs[0].span, 1e-6);
        assert_eq!(session.runs[0].load, 6e-15);
        assert_eq!(session.largest_load, 2.4e-14);
        assert_eq!(session.leakage[0].currents["leak_vvpwr"], -4e-11);
    }

    #[test]
    fn a_missing_measure_names_the_arc() {
        let log = LOG.replace("d1_s=2.1E-07", "d1_s=");
        let error = parse(&log, "", "osa_fa_mirror_1 at tt_025C_0v50", &expected()).unwrap_err();
        assert!(error.contains("osa_fa_mirror_1 at tt_025C_0v50"), "{error}");
        assert!(error.contains("arc A with the other inputs at 01, slew factor 1, load factor 0.25"), "{error}");
        assert!(error.contains("missing measure d1_s"), "{error}");
    }

    #[test]
    fn an_ngspice_error_names_the_arc() {
        let log = LOG.replace("No. of Data Rows : 1125", "Error: measure  d1_s  trig(TARG) : out of interval");
        let error = parse(&log, "", "osa_fa_mirror_1 at ss_n40C_0v50", &expected()).unwrap_err();
        assert!(error.contains("ss_n40C_0v50, arc A with the other inputs at 01"), "{error}");
        assert!(error.contains("out of interval"), "{error}");
        let log = LOG.replace("No. of Data Rows : 1125", " meas tran d1_s trig v(a) val=0.25 rise=1 targ v(s) val=0.25 fall=1 failed!");
        assert!(parse(&log, "", "cell", &expected()).unwrap_err().contains("failed!"));
        let log = LOG.replace("No. of Data Rows : 1125", "doAnalyses: TRAN:  Timestep too small; time = 1e-07");
        assert!(parse(&log, "", "cell", &expected()).unwrap_err().contains("Timestep too small"));
        let log = LOG.replace("scale own_slew", "Error: the slew of cout in the first estimate does not grow with its load\nscale own_slew");
        let error = parse(&log, "", "cell", &expected()).unwrap_err();
        assert!(error.contains("the first estimate: ngspice says 'Error: the slew of cout"), "{error}");
    }

    #[test]
    fn garbled_output_fails() {
        for (from, to, says) in [
            ("d1_s=2.1E-07", "d1_s=2.1E-0x7", "not a number"),
            ("d1_s=2.1E-07", "d1_s=nan", "not finite"),
            ("rise d1_s=2.1E-07 s1_s=6E-08", "rise d1_s 2.1E-07", "garbled field"),
            ("fall d2_s=3.1E-07", "fall d2_s=", "fall run: missing measure d2_s"),
            ("run A 01 1 0.25 slew=5E-08 load=6E-15 span=1E-06", "run A 01 1 slew=5E-08 load=6E-15", "garbled run line"),
            ("load=6E-15 span", "cap=6E-15 span", "has no load"),
            ("largest_load=2.4E-14 ", "", "the first estimate: no largest_load"),
            ("done\n", "", "stopped early"),
            ("fall d2_s=3.1E-07 s2_s=7E-08\nleakage\nleak 0 leak_vvpwr=-4E-11\nleak 1 leak_vvpwr=-3E-11\ndone\n", "", "stopped before the measures"),
            ("fall d2_s=3.1E-07 s2_s=7E-08\n", "", "no measures before the leakage runs"),
            ("scale own_slew=5E-08 est_delay=1.2E-07 largest_load=2.4E-14 delay_slope=2.5E+00\n", "", "no first estimate"),
            ("run A 01 1 0.25", "run A 10 1 0.25", "no run of A with the other inputs at 01"),
            ("run A 01 1 0.25", "run A 01 1 0.5", "load factor 0.25"),
            ("leak 1 leak_vvpwr=-3E-11\n", "", "leakage in 1 input states, 2 expected"),
            ("leak 1 leak_vvpwr=-3E-11\n", "leak 0 leak_vvpwr=-3E-11\n", "printed twice"),
            ("leak 1 ", "leak 01 ", "garbled or printed twice"),
            ("fall d2_s=3.1E-07 s2_s=7E-08\n", "fall d2_s=3.1E-07 s2_s=7E-08\nrun A 01 1 0.5 slew=5E-08 load=1.2E-14 span=1E-06\nrise d1_s=1\nfall d2_s=1\n", "2 runs printed where 1 were planned"),
            // The two edges of a run, out of order, twice or missing
            ("rise d1_s=2.1E-07 s1_s=6E-08\nfall d2_s=3.1E-07 s2_s=7E-08\n", "fall d2_s=3.1E-07 s2_s=7E-08\nrise d1_s=2.1E-07 s1_s=6E-08\n", "a fall before the rise"),
            ("rise d1_s=2.1E-07 s1_s=6E-08\n", "rise d1_s=2.1E-07 s1_s=6E-08\nrise d1_s=2.1E-07\n", "a second rise before the fall"),
            ("fall d2_s=3.1E-07 s2_s=7E-08\n", "run A 01 1 0.5 slew=5E-08 load=1.2E-14 span=1E-06\n", "load factor 0.25: no fall before the next run"),
            ("fall d2_s=3.1E-07", "fall d1_s=3.1E-07", "measure d1_s printed by both runs"),
            ("run A 01 1 0.25 slew=5E-08 load=6E-15 span=1E-06\n", "", "measures of a rise with no run"),
        ] {
            let log = LOG.replace(from, to);
            assert_ne!(log, LOG, "{from}");
            let error = parse(&log, "", "cell", &expected()).unwrap_err();
            assert!(error.contains(says), "{from}: {error}");
        }
        assert!(parse("", "", "cell", &expected()).unwrap_err().contains("stopped early"));
    }

    /// ngspice 45's standard output and error when a transient's operating
    /// point does not converge: the output names the run, the error does not
    const NO_OPERATING_POINT: &str = "\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Transient solution failed -
 meas tran d2_s find v(s) at=50n failed!
fall d2_s=
";
    const NO_OPERATING_POINT_ERRORS: &str = "\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
";

    #[test]
    fn an_operating_point_that_does_not_converge_names_the_run() {
        let log = LOG.replace("fall d2_s=3.1E-07 s2_s=7E-08\n", NO_OPERATING_POINT);
        let error = parse(&log, NO_OPERATING_POINT_ERRORS, "osa_fa_mirror_1 at tt_025C_0v50", &expected()).unwrap_err();
        assert!(error.contains("arc A with the other inputs at 01, slew factor 1, load factor 0.25, fall run: ngspice says 'Transient solution failed -'"), "{error}");
        assert!(error.contains("standard error: 'Error: Transient op failed, timestep too small'"), "{error}");
    }

    #[test]
    fn an_error_on_standard_error_alone_fails() {
        parse(LOG, "Note: Transient op started\nWarning: Dynamic gmin stepping failed\n", "cell", &expected()).unwrap();
        let error = parse(LOG, "Error: The operating point could not be simulated successfully.\n", "cell", &expected()).unwrap_err();
        assert!(error.contains("on its standard error, in a run that its output does not name"), "{error}");
    }
}
