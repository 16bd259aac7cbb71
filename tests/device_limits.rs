use wiggen::geometry::um_to_nm;
use wiggen::tech::device::{by_name, MosKind};
use wiggen::{Mos, Nfet01v8, Nfet03v3Nvt, Pfet01v8Lvt};

fn check(kind: impl MosKind, w_um: f64, l_um: f64) -> Result<(), String> {
    let w = um_to_nm(w_um, "W")?;
    let l = um_to_nm(l_um, "L")?;
    kind.kind().check_size(w, l).map_err(|err| err.to_string())
}

#[test]
fn pfet_lvt_length_edge() {
    let err = check(Pfet01v8Lvt, 4.0, 0.345).unwrap_err();
    assert!(err.contains("L of 0.345 um is below the drawn minimum of 0.35 um"), "{err}");
    check(Pfet01v8Lvt, 4.0, 0.35).unwrap();
}

#[test]
fn pfet_lvt_longest_length() {
    check(Pfet01v8Lvt, 4.0, 20.195).unwrap();
    let err = check(Pfet01v8Lvt, 4.0, 20.2).unwrap_err();
    assert!(err.contains("in no model bin"), "{err}");
}

#[test]
fn width_edge() {
    let err = check(Pfet01v8Lvt, 0.415, 1.0).unwrap_err();
    assert!(err.contains("W of 0.415 um is below the drawn minimum of 0.42 um"), "{err}");
    check(Pfet01v8Lvt, 0.42, 1.0).unwrap();
    check(Nfet01v8, 1009.995, 1.0).unwrap();
    assert!(check(Nfet01v8, 1010.0, 1.0).unwrap_err().contains("in no model bin"));
}

#[test]
fn nvt_bins() {
    let err = check(Nfet03v3Nvt, 1.0, 0.495).unwrap_err();
    assert!(err.contains("below the drawn minimum of 0.5 um"), "{err}");
    check(Nfet03v3Nvt, 1.0, 0.5).unwrap();
    check(Nfet03v3Nvt, 1.0, 0.905).unwrap();
    for long in [0.91, 1.0, 2.0, 4.0] {
        let err = check(Nfet03v3Nvt, 1.0, long).unwrap_err();
        assert!(err.contains("nfet_03v3_nvt") && err.contains("in no model bin"), "{err}");
    }
}

#[test]
fn off_grid_values() {
    let err = check(Pfet01v8Lvt, 4.0, 0.352).unwrap_err();
    assert!(err.contains("off the 5 nm grid"), "{err}");
    let err = Pfet01v8Lvt.kind().check_size(4002, 1000).unwrap_err().to_string();
    assert!(err.contains("off the 5 nm grid"), "{err}");
    assert!(um_to_nm(-1.0, "W").is_err());
    assert!(um_to_nm(f64::NAN, "W").is_err());
}

#[test]
fn mos_names_the_limit() {
    let err = Mos::new(Pfet01v8Lvt, 4_000, 345).unwrap_err();
    assert_eq!(err.device, "pfet_01v8_lvt");
    assert!(err.message.contains("drawn minimum of 0.35 um"), "{err}");
    let mos = Mos::new(Pfet01v8Lvt, 4_000, 350).unwrap();
    assert_eq!((mos.w, mos.l), (4_000, 350));
}

#[test]
fn device_names() {
    assert_eq!(by_name("pfet_01v8_lvt").unwrap().model(), "sky130_fd_pr__pfet_01v8_lvt");
    assert_eq!(by_name("sky130_fd_pr__nfet_03v3_nvt").unwrap().name, "nfet_03v3_nvt");
    let err = by_name("nokit_fd_pr__pfet_01v8_lvt").unwrap_err();
    assert!(err.contains("unknown device 'nokit_fd_pr__pfet_01v8_lvt'"), "{err}");
    assert!(by_name("pfet_01v8_lvtx").is_err());
}

// PASSIVES
#[test]
fn mim_plate_edges() {
    let mim = wiggen::tech::passive::MIM_M3;
    mim.check_size(2000, 2000).unwrap();
    mim.check_size(30000, 30000).unwrap();
    let err = mim.check_size(1995, 2000).unwrap_err();
    assert!(err.contains("W of 1.995 um is outside the kit's 2 to 30 um"), "{err}");
    let err = mim.check_size(2000, 30005).unwrap_err();
    assert!(err.contains("L of 30.005 um is outside the kit's 2 to 30 um"), "{err}");
    let err = mim.check_size(2002, 2000).unwrap_err();
    assert!(err.contains("off the 5 nm grid"), "{err}");
}

// Magic's table gives 2 fF/um2 and 0.19 fF/um: 200 + 7.6 fF for a 10 um square, 8 + 1.52 fF at 2 um.
#[test]
fn mim_hand_figure() {
    let mim = wiggen::tech::passive::MIM_M3;
    assert!((mim.hand_af(10_000, 10_000) - 207_600.0).abs() < 0.5);
    assert!((mim.hand_af(2_000, 2_000) - 9_520.0).abs() < 0.5);
}

#[test]
fn resistor_lookup_and_length_edge() {
    use wiggen::tech::passive::resistor;
    let res = resistor("sky130_fd_pr__res_high_po_0p35").unwrap();
    assert_eq!((res.w, res.l_min), (350, 500));
    assert_eq!(resistor("res_xhigh_po_5p73").unwrap().w, 5730);
    res.check_length(500).unwrap();
    let err = res.check_length(495).unwrap_err();
    assert!(err.contains("L of 0.495 um is below the kit's least length of 0.5 um"), "{err}");
    let err = resistor("res_high_po_0p5").unwrap_err();
    assert!(err.contains("unknown resistor 'res_high_po_0p5'") && err.contains("res_high_po_0p69"), "{err}");
}
