mod common;

use kalvt::measure::delay::{self, Figure, StateChoice, probe_entries};

// The side-state choice of a clear or preset arc: all states run at the four corners and the
// centre of the table, and one state runs elsewhere only where it is the slowest at all five.

fn error<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("must fail"))
}

// five probes by four states, state 2 the slowest everywhere, by 0.004 ns at least (probe 3)
fn slowest_two() -> Vec<Vec<f64>> {
    vec![
        vec![0.30, 0.31, 0.35, 0.32],
        vec![0.50, 0.52, 0.60, 0.55],
        vec![0.40, 0.41, 0.47, 0.40],
        vec![0.90, 0.93, 0.934, 0.92],
        vec![0.60, 0.61, 0.66, 0.62],
    ]
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-12
}

// The choice on delays alone.
fn choose_state(delays: &[Vec<f64>]) -> anyhow::Result<StateChoice> {
    delay::choose_state(&[Figure { name: "delay", tie: delay::DELAY_TIE, values: delays.to_vec() }])
}

fn margin(choice: &StateChoice) -> f64 {
    choice.margins[0]
}

#[test]
fn probes_are_the_corners_and_the_centre() {
    assert_eq!(probe_entries(7, 9).unwrap(), vec![(0, 0), (0, 8), (6, 0), (6, 8), (3, 4)]);
    assert_eq!(probe_entries(3, 3).unwrap(), vec![(0, 0), (0, 2), (2, 0), (2, 2), (1, 1)]);
    assert!(error(probe_entries(2, 9)).contains("at least 3 by 3"));
    assert!(error(probe_entries(7, 2)).contains("at least 3 by 3"));
}

#[test]
fn a_state_slowest_at_all_five_is_chosen() {
    let choice = choose_state(&slowest_two()).unwrap();
    assert_eq!(choice.states, vec![2]);
    assert!(close(margin(&choice), 0.004), "margin {}", margin(&choice));
}

// states 2 and 3 swap at one corner by more than the tie, in both orders: both run
#[test]
fn states_that_swap_at_one_corner_both_run() {
    let mut delays = slowest_two();
    delays[3] = vec![0.90, 0.93, 0.92, 0.934];
    let choice = choose_state(&delays).unwrap();
    assert_eq!(choice.states, vec![2, 3]);
    // the two kept lead the others by 0.004 ns at probe 3 at the least
    assert!(close(margin(&choice), 0.004), "margin {}", margin(&choice));

    // the other order: state 3 slowest at four probes, state 2 at one
    let mut swapped: Vec<Vec<f64>> = slowest_two().into_iter().map(|row| vec![row[0], row[1], row[3], row[2]]).collect();
    assert_eq!(choose_state(&swapped).unwrap().states, vec![3]);
    swapped[0] = vec![0.30, 0.31, 0.36, 0.35];
    assert_eq!(choose_state(&swapped).unwrap().states, vec![2, 3]);
}

// a state that leads by just more than the tie at one probe must run; by just less it may be left
#[test]
fn a_lead_just_past_the_tie_keeps_the_state() {
    let mut delays = slowest_two();
    delays[0][1] = 0.35 + delay::DELAY_TIE * 1.01;
    assert_eq!(choose_state(&delays).unwrap().states, vec![1, 2]);
    delays[0][1] = 0.35 + delay::DELAY_TIE * 0.99;
    let choice = choose_state(&delays).unwrap();
    assert_eq!(choice.states, vec![2]);
    assert!(close(margin(&choice), -delay::DELAY_TIE * 0.99), "margin {}", margin(&choice));
}

// two states equal at every probe: the earlier one runs
#[test]
fn a_tie_runs_the_earlier_state() {
    let delays: Vec<Vec<f64>> = slowest_two().into_iter().map(|row| vec![row[0], row[2], row[1], row[2]]).collect();
    assert_eq!(choose_state(&delays).unwrap(), StateChoice { states: vec![1], margins: vec![0.0] });
}

// the kept set with the greater least lead wins among sets of one size
#[test]
fn the_set_with_the_greater_lead_wins() {
    // states 0 and 1 within the tie everywhere; state 1 leads by 0.5 ps at the least, state 0 trails
    let delays = vec![vec![0.3000, 0.3005, 0.1], vec![0.5000, 0.5006, 0.2], vec![0.7, 0.7005, 0.3]];
    let choice = choose_state(&delays).unwrap();
    assert_eq!(choice.states, vec![1]);
    assert!(close(margin(&choice), 0.0005), "margin {}", margin(&choice));
    // reversed, the other state leads
    let reversed: Vec<Vec<f64>> = delays.iter().map(|row| vec![row[1], row[0], row[2]]).collect();
    assert_eq!(choose_state(&reversed).unwrap().states, vec![0]);
}

// every state slowest somewhere by more than the tie: all run
#[test]
fn every_state_needed_runs_all() {
    let delays = vec![vec![0.5, 0.3], vec![0.3, 0.5]];
    assert_eq!(choose_state(&delays).unwrap(), StateChoice { states: vec![0, 1], margins: vec![0.0] });
}

// a state slowest in delay everywhere but below another in energy at one probe by more than the
// energy's tie: both run; within the tie, one
#[test]
fn energy_keeps_its_largest_state() {
    let delays = slowest_two();
    let mut energies = vec![vec![0.030, 0.031, 0.034, 0.032]; 5];
    let figures = |energies: &Vec<Vec<f64>>| {
        vec![
            Figure { name: "delay", tie: delay::DELAY_TIE, values: delays.clone() },
            Figure { name: "energy", tie: delay::ENERGY_TIE, values: energies.clone() },
        ]
    };
    assert_eq!(delay::choose_state(&figures(&energies)).unwrap().states, vec![2]);
    energies[2][3] = 0.034 + delay::ENERGY_TIE * 1.01;
    let choice = delay::choose_state(&figures(&energies)).unwrap();
    assert_eq!(choice.states, vec![2, 3]);
    energies[2][3] = 0.034 + delay::ENERGY_TIE * 0.99;
    let choice = delay::choose_state(&figures(&energies)).unwrap();
    assert_eq!(choice.states, vec![2]);
    assert!(close(choice.margins[1], -delay::ENERGY_TIE * 0.99), "energy lead {}", choice.margins[1]);
    // figures of another shape fail
    let mut short = figures(&energies);
    short[1].values.pop();
    assert!(error(delay::choose_state(&short)).contains("energy has 4 probes, not 5"));
    assert!(error(delay::choose_state(&[])).contains("no figures"));
}

#[test]
fn a_missing_state_fails() {
    let mut delays = slowest_two();
    delays[1].pop();
    assert!(error(choose_state(&delays)).contains("delay at probe 1 has 3 side states, not 4"));
    let mut delays = slowest_two();
    delays[2][1] = f64::NAN;
    assert!(error(choose_state(&delays)).contains("delay at probe 2 has no value for side state 1"));
    assert!(error(choose_state(&[])).contains("no probe entries"));
    assert!(error(choose_state(&[vec![0.3], vec![0.4]])).contains("two or more side states"));
}

// The folded table of the choice: a missing entry fails, and where several states ran at an entry
// each figure is the largest of them.
#[test]
fn an_entry_left_unmeasured_fails() {
    let point = point();
    let measured = |slew, load, state, delay: f64| delay::Measured {
        slew,
        load,
        state,
        pin: "Q".to_string(),
        rises: false,
        entry: delay::Entry { delay, slew: 0.1 + delay, energy: 0.01, window: 1.0 },
    };
    let mut all = Vec::new();
    for i in 0..point.slews.len() {
        for j in 0..point.loads.len() {
            all.push(measured(i, j, 0, 0.2));
        }
    }
    all.push(measured(1, 1, 3, 0.25));
    let tables = delay::fold(&all, &point).unwrap();
    let table = &tables[&("Q".to_string(), false)];
    assert!(close(table[1][1].delay, 0.25) && close(table[0][0].delay, 0.2));
    assert!(close(table[1][1].slew, 0.35));
    let missing: Vec<delay::Measured> = all.into_iter().filter(|m| !(m.slew == 2 && m.load == 1)).collect();
    assert!(error(delay::fold(&missing, &point)).contains("entry (2, 1) was not measured"));
}

fn point() -> kalvt::measure::Point {
    common::plain_point(&[0.1, 0.2, 0.3], &[0.01, 0.02, 0.03])
}

// SPOT ENTRY
// Every state also runs at one entry off the probes, where the kept states must hold each figure.

#[test]
fn spot_entry_lies_off_the_probes() {
    assert_eq!(delay::spot_entry(7, 9).unwrap(), (2, 5));
    assert_eq!(delay::spot_entry(3, 3).unwrap(), (0, 1));
    assert_eq!(delay::spot_entry(4, 4).unwrap(), (1, 2));
    assert!(error(delay::spot_entry(2, 9)).contains("at least 3 by 3"));
}

fn spot(delays: Vec<f64>, energies: Vec<f64>) -> Vec<Figure> {
    vec![
        Figure { name: "delay", tie: delay::DELAY_TIE, values: vec![delays] },
        Figure { name: "energy", tie: delay::ENERGY_TIE, values: vec![energies] },
    ]
}

#[test]
fn spot_check_holds_within_each_tie() {
    let leads = delay::spot_check(&spot(vec![0.5, 0.52, 0.51], vec![0.02, 0.021, 0.0205]), &[1]).unwrap();
    assert!(close(leads[0], 0.01) && close(leads[1], 0.0005), "{leads:?}");
    // a left-out state ahead by just less than the tie, in either figure
    let tie = delay::DELAY_TIE;
    assert!(delay::spot_check(&spot(vec![0.5, 0.52, 0.52 + 0.99 * tie], vec![0.02, 0.021, 0.0205]), &[1]).is_ok());
    let energy = delay::ENERGY_TIE;
    assert!(delay::spot_check(&spot(vec![0.5, 0.52, 0.51], vec![0.02, 0.021, 0.021 + 0.99 * energy]), &[1]).is_ok());
}

#[test]
fn spot_check_fails_just_past_a_tie() {
    let tie = delay::DELAY_TIE;
    let message = error(delay::spot_check(&spot(vec![0.5, 0.52, 0.52 + 1.01 * tie], vec![0.02, 0.021, 0.0205]), &[1]));
    assert!(message.contains("short in delay"), "{message}");
    let energy = delay::ENERGY_TIE;
    let message = error(delay::spot_check(&spot(vec![0.5, 0.52, 0.51], vec![0.02, 0.021, 0.021 + 1.01 * energy]), &[1]));
    assert!(message.contains("short in energy"), "{message}");
    // the same values with the other state kept: the greatest is kept and passes
    assert!(delay::spot_check(&spot(vec![0.5, 0.52, 0.52 + 1.01 * tie], vec![0.02, 0.021, 0.0205]), &[1, 2]).is_ok());
}

#[test]
fn spot_check_of_missing_values_fails() {
    assert!(error(delay::spot_check(&spot(vec![0.5, f64::NAN, 0.51], vec![0.02, 0.021, 0.0205]), &[1])).contains("no value for side state 1"));
    assert!(error(delay::spot_check(&spot(vec![0.5, 0.52], vec![0.02, 0.021, 0.0205]), &[1])).contains("side states, not 2"));
    assert!(error(delay::spot_check(&spot(vec![0.5, 0.52, 0.51], vec![0.02, 0.021, 0.0205]), &[3])).contains("not among"));
    assert!(error(delay::spot_check(&spot(vec![0.5, 0.52, 0.51], vec![0.02, 0.021, 0.0205]), &[])).contains("not among"));
}
