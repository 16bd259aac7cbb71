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
