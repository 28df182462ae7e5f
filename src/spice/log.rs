use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use super::Measures;

/// the last line of every deck's control section; a log without it is truncated
pub const DONE: &str = "vubias-done";

/// the word before the cache key that the runner echoes just ahead of the done line
pub const KEY: &str = "vubias-key";

/// measure problems named in a message before the rest are counted
const MEASURES_LISTED: usize = 3;

/// the deck as written to its run folder, with an echo of its cache key just before the done line
pub fn keyed(deck: &str, key: &str) -> Result<String> {
    let done = format!("echo {DONE}");
    let mut start = 0;
    let mut place = None;
    for line in deck.split_inclusive('\n') {
        if line.trim() == done {
            place = Some(start);
        }
        start += line.len();
    }
    let place = place.with_context(|| format!("the deck has no `{done}` line"))?;
    Ok(format!("{}echo {KEY} {key}\n{}", &deck[..place], &deck[place..]))
}

/// reads every expected measure from an ngspice log of the deck with cache key `key`, failing on a log of
/// another key and on any error, warning or convergence message
pub fn parse(log: &str, key: &str, expected: &[String]) -> Result<Measures> {
    let mut problems = Vec::new();
    let mut done = false;
    let mut keys = Vec::new();
    let mut failures: BTreeMap<String, String> = BTreeMap::new();
    let mut values: BTreeMap<String, Vec<&str>> = BTreeMap::new();

    // ngspice redraws its progress line with carriage returns
    for line in log.split(['\n', '\r']) {
        let text = line.trim();
        if text == DONE {
            done = true;
        } else if let Some(found) = text.strip_prefix(KEY).filter(|rest| rest.starts_with(char::is_whitespace)) {
            keys.push(found.trim());
        } else if let Some(kind) = convergence(text) {
            problems.push(format!("{kind} (\"{text}\")"));
        } else if let Some((name, problem)) = failed_measure(text) {
            let entry = failures.entry(name.to_lowercase()).or_default();
            if entry.is_empty() || entry == "failed" {
                *entry = problem;
            }
        } else if let Some(kind) = fault(text) {
            problems.push(format!("{kind} (\"{text}\")"));
        } else if let Some((name, value)) = assignment(text) {
            values.entry(name.to_lowercase()).or_default().push(value);
        }
    }
    if !done {
        problems.insert(0, format!("log is truncated (no {DONE} line)"));
    }

    // another process may have written over the deck or its log
    match keys.as_slice() {
        [found] if *found == key => {}
        [] if !done => {}
        [] => problems.insert(0, format!("log holds no {KEY} line")),
        [found] => problems.insert(0, format!("log is of another deck ({KEY} {found} where {key} was written)")),
        found => problems.insert(0, format!("log holds {} {KEY} lines ({})", found.len(), found.join(", "))),
    }

    // expected measures
    let mut measures = Measures::new();
    let mut missing = Vec::new();
    for name in expected {
        let key = name.to_lowercase();
        if let Some(problem) = failures.remove(&key) {
            missing.push(format!("measure {name} failed: {problem}"));
            continue;
        }
        let found = values.get(&key).map(Vec::as_slice).unwrap_or_default();
        match found {
            [] => missing.push(format!("measure {name} is missing")),
            [text] => match text.parse::<f64>() {
                Ok(value) if value.is_finite() => {
                    measures.insert(name.clone(), value);
                }
                Ok(_) => missing.push(format!("measure {name} is not finite ({text})")),
                Err(_) => missing.push(format!("measure {name} has a non-numeric value \"{text}\"")),
            },
            _ => missing.push(format!("measure {name} appears {} times", found.len())),
        }
    }

    // a failed measure the caller did not ask for still means a faulty deck
    for (name, problem) in failures {
        missing.push(format!("measure {name} failed: {problem}"));
    }

    // a deck that stopped early misses every measure, so the count stands for the rest
    let listed = missing.len().min(MEASURES_LISTED);
    problems.extend(missing.drain(..listed));
    if !missing.is_empty() {
        problems.push(format!("{} more measures missing or failed", missing.len()));
    }

    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(measures)
}

fn convergence(text: &str) -> Option<&'static str> {
    let lower = text.to_lowercase();
    let any = |patterns: &[&str]| patterns.iter().any(|pattern| lower.contains(pattern));
    if any(&["singular matrix", "matrix is singular", "failed - singular"]) {
        Some("singular matrix")
    } else if any(&["timestep too small"]) {
        Some("time step too small")
    } else if any(&["gmin stepping failed", "gmin step failed"]) {
        Some("gmin stepping failed")
    } else if any(&["source stepping failed"]) {
        Some("source stepping failed")
    } else if any(&["simulation(s) aborted"]) {
        Some("analysis aborted")
    } else if any(&["solution failed"]) {
        Some("solution failed")
    } else if any(&["iteration limit reached"]) {
        Some("iteration limit reached")
    } else if any(&["too many iterations without convergence", "non-convergence"]) {
        Some("no convergence")
    } else {
        None
    }
}

/// any other error or warning line from ngspice
fn fault(text: &str) -> Option<String> {
    let lower = text.to_ascii_lowercase();
    let first = lower.split_whitespace().next()?;

    // a bare first word can be a node or measure called error or warning
    if !first.ends_with(':') && (assignment(text).is_some() || listing(text)) {
        return None;
    }

    let include = "could not find include file";
    let file = lower.find(include).map(|start| text[start + include.len()..].trim()).filter(|file| !file.is_empty());
    if let Some(file) = file {
        return Some(format!("ngspice could not find the include file {file}"));
    }
    if first.trim_end_matches(':') == "error" || lower.starts_with("error:") || lower.contains("fatal error") {
        return Some("ngspice error".to_string());
    }
    if lower.starts_with("warning") {
        return Some("ngspice warning".to_string());
    }
    None
}

/// a node or branch and its value, as in the initial solution table
fn listing(text: &str) -> bool {
    let mut words = text.split_whitespace();
    let (Some(_), Some(value), None) = (words.next(), words.next(), words.next()) else {
        return false;
    };
    value.parse::<f64>().is_ok()
}

/// the measure name and the problem from ngspice's three wordings of a failed measure
fn failed_measure(text: &str) -> Option<(String, String)> {
    if let Some(rest) = text.strip_prefix("Error: measure ") {
        let rest = rest.trim_start();
        let (name, problem) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        let problem = problem.trim().trim_start_matches(':').trim();
        let problem = if problem.is_empty() { "failed" } else { problem };
        return Some((name.to_string(), problem.to_string()));
    }

    if let Some(rest) = text.strip_prefix("measure '") {
        let (name, tail) = rest.split_once('\'')?;
        return (tail.trim() == "failed").then(|| (name.to_string(), "failed".to_string()));
    }

    if text.ends_with("failed!") {
        let mut words = text.split_whitespace();
        let command = words.next()?.trim_start_matches('.').to_lowercase();
        if command == "meas" || command == "measure" {
            let _analysis = words.next()?;
            return words.next().map(|name| (name.to_string(), "failed".to_string()));
        }
    }
    None
}

/// `name = value ...` with a single word before the equals sign
fn assignment(text: &str) -> Option<(&str, &str)> {
    let (name, rest) = text.split_once('=')?;
    let name = name.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }
    Some((name, rest.split_whitespace().next().unwrap_or("")))
}

#[cfg(test)]
mod tests {
    use super::*;

    // lines below are as ngspice-45 printed them for small R, C and behavioural-source decks
    const GOOD: &str = "
Note: No compatibility mode selected!


Circuit: rc test

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
out                                          0
v1#branch                                    0


No. of Data Rows : 3014
d1                  =  7.354337e-12 targ=  1.012354e-09 trig=  1.005000e-09
avg1                =  -5.999891e-06 from=  0.000000e+00 to=  3.000000e-09

x = 1.500000e-03
vubias-key 5f3a9c
vubias-done
Note: Simulation executed from .control section 
";

    const KEY: &str = "5f3a9c";

    const SINGULAR: &str = "Warning: singular matrix:  check node y";
    const TIMESTEP: &str =
        "doAnalyses: TRAN:  Timestep too small; time = 1.0508e-09, timestep = 1.25e-24: trouble with node \"x\"";
    const TIMESTEP_OP: &str = "Error: Transient op failed, timestep too small";
    const DYNAMIC_GMIN: &str = "Warning: Dynamic gmin stepping failed";
    const TRUE_GMIN: &str = "Warning: True gmin stepping failed";
    const SOURCE: &str = "Warning: source stepping failed";
    const ABORTED: &str = "tran simulation(s) aborted";
    const BAD_OPTION: &str = "Error: bad type given for option gmin --";
    const TRAN_SOLUTION: &str = "Transient solution failed";
    const DC_SOLUTION: &str = "DC solution failed";
    const ITERATION_LIMIT: &str = "doAnalyses: iteration limit reached";
    const TOO_MANY_ITERATIONS: &str = "Too many iterations without convergence";
    const FATAL: &str = "ERROR: fatal error in ngspice, exit(1)";
    const NAN_NODE: &str = "Warning: non-convergence, node x is nan";
    const NESTED_INCLUDE: &str = "Error: Could not find include file nokit_nested.spice";
    const OTHER_WARNING: &str = "Warning: nokit_res: resistance too small, set to 1m";

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn error(log: &str, expected: &[&str]) -> String {
        format!("{:#}", parse(log, KEY, &names(expected)).unwrap_err())
    }

    fn with_line(line: &str) -> String {
        GOOD.replace("No. of Data Rows", &format!("{line}\nNo. of Data Rows"))
    }

    #[test]
    fn good_log() {
        let measures = parse(GOOD, KEY, &names(&["d1", "avg1", "x"])).unwrap();
        assert_eq!(measures["d1"], 7.354337e-12);
        assert_eq!(measures["avg1"], -5.999891e-06);
        assert_eq!(measures["x"], 1.5e-3);
        assert_eq!(measures.len(), 3);
    }

    #[test]
    fn upper_case_name_matches() {
        let measures = parse(GOOD, KEY, &names(&["D1"])).unwrap();
        assert_eq!(measures["D1"], 7.354337e-12);
    }

    #[test]
    fn missing_measure() {
        let message = error(GOOD, &["d1", "d9"]);
        assert!(message.contains("measure d9 is missing"), "{message}");
        assert!(!message.contains("d1"), "{message}");
    }

    #[test]
    fn failed_measure_in_control() {
        let log = with_line(
            "Error: measure  d2  trig(TRIG) : out of interval\n \
             meas tran d2 trig v(in) val=0.9 rise=2 targ v(out) val=0.9 rise=1 failed!",
        );
        let message = error(&log, &["d1", "d2"]);
        assert_eq!(message, "measure d2 failed: trig(TRIG) : out of interval");
    }

    #[test]
    fn failed_measure_in_netlist() {
        let log = with_line(" .meas tran w when v(out)=5 failed!");
        assert_eq!(error(&log, &["w"]), "measure w failed: failed");
    }

    #[test]
    fn failed_measure_quoted() {
        let log = with_line(
            "\tmeasure 'd3'  failed\nError: measure  d3  :\n\tno such function as 'param=inf'\n \
             meas tran d3 param=inf failed!",
        );
        assert_eq!(error(&log, &["d1", "d3"]), "measure d3 failed: failed");
    }

    #[test]
    fn failed_measure_not_expected() {
        let log = with_line(" meas tran d2 trig v(in) val=0.9 rise=2 targ v(out) val=0.9 rise=1 failed!");
        assert_eq!(error(&log, &["d1"]), "measure d2 failed: failed");
    }

    #[test]
    fn not_a_number() {
        let log = with_line("b = -nan");
        assert_eq!(error(&log, &["b"]), "measure b is not finite (-nan)");
        let log = with_line("b = nan");
        assert_eq!(error(&log, &["b"]), "measure b is not finite (nan)");
    }

    #[test]
    fn infinite() {
        let log = with_line("a = inf");
        assert_eq!(error(&log, &["a"]), "measure a is not finite (inf)");
        let log = with_line("big = 1e400");
        assert_eq!(error(&log, &["big"]), "measure big is not finite (1e400)");
    }

    #[test]
    fn non_numeric() {
        let log = with_line("a = 1.0n");
        assert_eq!(error(&log, &["a"]), "measure a has a non-numeric value \"1.0n\"");
        let log = with_line("a =");
        assert_eq!(error(&log, &["a"]), "measure a has a non-numeric value \"\"");
    }

    #[test]
    fn repeated_measure() {
        let log = with_line("d1                  =  7.354337e-12 targ=  1.012354e-09 trig=  1.005000e-09");
        assert_eq!(error(&log, &["d1"]), "measure d1 appears 2 times");
    }

    #[test]
    fn truncated_log() {
        let log = GOOD.replace(DONE, "");
        assert_eq!(error(&log, &["d1"]), "log is truncated (no vubias-done line)");
        let cut = &GOOD[..GOOD.find("x = ").unwrap()];
        let message = error(cut, &["d1", "x"]);
        assert!(message.starts_with("log is truncated"), "{message}");
        assert!(message.contains("measure x is missing"), "{message}");
    }

    #[test]
    fn a_log_of_another_key_fails() {
        let log = GOOD.replace("vubias-key 5f3a9c", "vubias-key 5f3a9d");
        assert_eq!(error(&log, &["d1"]), "log is of another deck (vubias-key 5f3a9d where 5f3a9c was written)");
        let log = GOOD.replace("vubias-key 5f3a9c", "vubias-key 5f3a9c0");
        assert!(error(&log, &["d1"]).starts_with("log is of another deck"));
    }

    #[test]
    fn a_log_without_its_key_or_with_two_fails() {
        let log = GOOD.replace("vubias-key 5f3a9c\n", "");
        assert_eq!(error(&log, &["d1"]), "log holds no vubias-key line");
        let log = GOOD.replace("vubias-key 5f3a9c", "vubias-key");
        assert_eq!(error(&log, &["d1"]), "log holds no vubias-key line");
        let log = GOOD.replace("vubias-key 5f3a9c", "vubias-key 5f3a9c\nvubias-key 7e0b11");
        assert_eq!(error(&log, &["d1"]), "log holds 2 vubias-key lines (5f3a9c, 7e0b11)");
        let log = GOOD.replace("vubias-key 5f3a9c", "vubias-key 5f3a9c\nvubias-key 5f3a9c");
        assert_eq!(error(&log, &["d1"]), "log holds 2 vubias-key lines (5f3a9c, 5f3a9c)");
    }

    #[test]
    fn the_key_is_echoed_just_before_the_done_line() {
        let deck = "title\n.control\nop\necho vubias-done failed\n  echo vubias-done\n.endc\n.end\n";
        let expected =
            "title\n.control\nop\necho vubias-done failed\necho vubias-key 5f3a9c\n  echo vubias-done\n.endc\n.end\n";
        assert_eq!(keyed(deck, KEY).unwrap(), expected);
        let message = format!("{:#}", keyed("title\n.control\nop\necho vubias-done failed\n.endc\n", KEY).unwrap_err());
        assert_eq!(message, "the deck has no `echo vubias-done` line");
    }

    #[test]
    fn done_inside_a_line_is_not_done() {
        let log = GOOD.replace("vubias-done", "echo vubias-done failed");
        assert!(error(&log, &["d1"]).starts_with("log is truncated"));
    }

    #[test]
    fn singular_matrix() {
        let message = error(&with_line(SINGULAR), &["d1"]);
        assert_eq!(message, format!("singular matrix (\"{SINGULAR}\")"));
    }

    #[test]
    fn timestep_too_small() {
        let message = error(&with_line(TIMESTEP), &["d1"]);
        assert_eq!(message, format!("time step too small (\"{TIMESTEP}\")"));
        let message = error(&with_line(TIMESTEP_OP), &["d1"]);
        assert_eq!(message, format!("time step too small (\"{TIMESTEP_OP}\")"));
    }

    #[test]
    fn gmin_stepping_failed() {
        for line in [DYNAMIC_GMIN, TRUE_GMIN] {
            let message = error(&with_line(line), &["d1"]);
            assert_eq!(message, format!("gmin stepping failed (\"{line}\")"));
        }
    }

    #[test]
    fn source_stepping_failed() {
        let message = error(&with_line(SOURCE), &["d1"]);
        assert_eq!(message, format!("source stepping failed (\"{SOURCE}\")"));
    }

    #[test]
    fn analysis_aborted() {
        let message = error(&with_line(ABORTED), &["d1"]);
        assert_eq!(message, format!("analysis aborted (\"{ABORTED}\")"));
    }

    #[test]
    fn completed_stepping_passes() {
        let log =
            with_line("Note: Starting true gmin stepping\nTrue gmin stepping completed\nSource stepping completed");
        assert!(parse(&log, KEY, &names(&["d1"])).is_ok());
    }

    #[test]
    fn bad_option_value() {
        // ngspice goes on at the default gmin after this
        let message = error(&with_line(BAD_OPTION), &["d1"]);
        assert_eq!(message, format!("ngspice error (\"{BAD_OPTION}\")"));
    }

    #[test]
    fn transient_solution_failed() {
        let message = error(&with_line(TRAN_SOLUTION), &["d1"]);
        assert_eq!(message, format!("solution failed (\"{TRAN_SOLUTION}\")"));
    }

    #[test]
    fn dc_solution_failed() {
        let message = error(&with_line(DC_SOLUTION), &["d1"]);
        assert_eq!(message, format!("solution failed (\"{DC_SOLUTION}\")"));
    }

    #[test]
    fn iteration_limit_reached() {
        let message = error(&with_line(ITERATION_LIMIT), &["d1"]);
        assert_eq!(message, format!("iteration limit reached (\"{ITERATION_LIMIT}\")"));
    }

    #[test]
    fn too_many_iterations() {
        let message = error(&with_line(TOO_MANY_ITERATIONS), &["d1"]);
        assert_eq!(message, format!("no convergence (\"{TOO_MANY_ITERATIONS}\")"));
    }

    #[test]
    fn fatal_error() {
        let message = error(&with_line(FATAL), &["d1"]);
        assert_eq!(message, format!("ngspice error (\"{FATAL}\")"));
    }

    #[test]
    fn nan_node() {
        let message = error(&with_line(NAN_NODE), &["d1"]);
        assert_eq!(message, format!("no convergence (\"{NAN_NODE}\")"));
    }

    #[test]
    fn missing_nested_include() {
        let message = error(&with_line(NESTED_INCLUDE), &["d1"]);
        let expected = format!("ngspice could not find the include file nokit_nested.spice (\"{NESTED_INCLUDE}\")");
        assert_eq!(message, expected);
    }

    #[test]
    fn a_deck_stopped_early_names_its_cause_and_counts_the_measures() {
        let log = format!("{NESTED_INCLUDE}\n    While reading ./sub.spice\n{FATAL}\n");
        let expected: Vec<String> = (0..280).map(|copy| format!("a{copy}")).collect();
        let message = format!("{:#}", parse(&log, KEY, &expected).unwrap_err());
        assert!(
            message.starts_with(
                "log is truncated (no vubias-done line); ngspice could not find the include file nokit_nested.spice"
            ),
            "{message}"
        );
        assert!(message.ends_with("measure a2 is missing; 277 more measures missing or failed"), "{message}");
        assert!(message.len() < 400, "{message}");
    }

    #[test]
    fn missing_nested_include_with_context() {
        let log = with_line(&format!("{NESTED_INCLUDE}\n    While reading ./sub.spice\n{FATAL}"));
        let expected = format!(
            "ngspice could not find the include file nokit_nested.spice (\"{NESTED_INCLUDE}\"); \
             ngspice error (\"{FATAL}\")"
        );
        assert_eq!(error(&log, &["d1"]), expected);
    }

    #[test]
    fn other_warning() {
        let message = error(&with_line(OTHER_WARNING), &["d1"]);
        assert_eq!(message, format!("ngspice warning (\"{OTHER_WARNING}\")"));
    }

    #[test]
    fn problems_in_log_order() {
        let log = GOOD.replace(DONE, &format!("{DC_SOLUTION}\n{BAD_OPTION}"));
        let expected = format!(
            "log is truncated (no {DONE} line); solution failed (\"{DC_SOLUTION}\"); \
             ngspice error (\"{BAD_OPTION}\")"
        );
        assert_eq!(error(&log, &["d1"]), expected);
    }

    #[test]
    fn messages_in_other_cases_and_wordings_fail() {
        let cases = [
            ("Timestep too small", "time step too small"),
            ("*** Non-convergence during load ***", "no convergence"),
            ("warning, can't find model", "ngspice warning"),
            ("ERROR: failed to parse .func", "ngspice error"),
        ];
        for (line, kind) in cases {
            assert_eq!(error(&with_line(line), &["d1"]), format!("{kind} (\"{line}\")"));
        }
    }

    #[test]
    fn good_log_has_no_fault() {
        assert!(parse(GOOD, KEY, &[]).is_ok());
    }

    #[test]
    fn error_as_a_name_passes() {
        let log = GOOD
            .replace("out                                          0", "error                                        0")
            .replace("x = 1.500000e-03", "error = 1.500000e-03\nerror_rate = 2\nwarnings = 3");
        let measures = parse(&log, KEY, &names(&["d1", "error", "error_rate", "warnings"])).unwrap();
        assert_eq!(measures["error"], 1.5e-3);
        assert_eq!(measures["error_rate"], 2.0);
    }

    #[test]
    fn progress_line_with_carriage_returns() {
        let log = GOOD.replace("d1  ", " Reference value :  4.21136e-14\r Reference value :  8.50346e-14\rd1  ");
        let measures = parse(&log, KEY, &names(&["d1"])).unwrap();
        assert_eq!(measures["d1"], 7.354337e-12);
    }
}
