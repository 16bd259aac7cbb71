use crate::cell::Cell;
use crate::geometry::{nm2_to_um2, nm_to_um};

/// Subcircuit of one cell. Lengths are in um, as the kit's library sets scale=1u.
pub fn render(cell: &Cell) -> String {
    let mut text = String::new();
    text.push_str(&format!("* {}\n", cell.comment));
    text.push_str(&format!(".subckt {} {}\n", cell.name, cell.ports.join(" ")));
    for device in &cell.devices {
        text.push_str(&format!(
            "X{} {} {} w={} l={} ad={} as={} pd={} ps={} sa={} sb={}\n",
            device.name,
            device.nets.join(" "),
            device.model,
            nm_to_um(device.w),
            nm_to_um(device.l),
            nm2_to_um2(device.drain.area),
            nm2_to_um2(device.source.area),
            nm_to_um(device.drain.perimeter),
            nm_to_um(device.source.perimeter),
            nm_to_um(device.sa),
            nm_to_um(device.sb)
        ));
    }
    for passive in &cell.passives {
        let params: Vec<String> =
            passive.params.iter().map(|(name, value)| format!("{name}={}", nm_to_um(*value))).collect();
        text.push_str(&format!(
            "X{} {} {} {}\n",
            passive.name,
            passive.nets.join(" "),
            passive.model,
            params.join(" ")
        ));
    }
    text.push_str(&format!(".ends {}\n", cell.name));
    text
}
