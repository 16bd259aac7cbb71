use super::contact::{cut, fill_vias};
use super::mimcap::MimArray;
use super::polyres::PolyRes;
use super::route::{ShieldedRoute, Stack};
use crate::cell::{check_name, Cell};
use crate::geometry::{middle, nm_to_um, Rect, GRID};
use crate::tech::rule::*;
use crate::tech::*;

/// Gap between the end of the route's via stack and the capacitor's top-plate bus.
const CAP_GAP: i64 = 2_000;
/// The narrowest met2 conductor that holds a via2 at one end and a via at the other.
const CONDUCTOR: i64 = if VIA2_1A + 2 * VIA2_4 > VIA_1A + 2 * M2_4 { VIA2_1A + 2 * VIA2_4 } else { VIA_1A + 2 * M2_4 };
/// Via3 stands this far beside the via2 below it rather than on top of it.
const VIA_STEP: i64 = 100;

/// One RC section of a filter: a poly resistor from `in` to the node `out`, a MIM capacitor from
/// `out` to `bot`, and a shielded route from the resistor's head to the capacitor's top plate.
/// The resistor's substrate tap is `sub` and the shields are the shield net, so the block that
/// uses the section joins the grounds itself.
#[derive(Clone, Debug)]
pub struct RcSection {
    res: PolyRes,
    cap: MimArray,
    stack: &'static Stack,
    length: i64,
    plane: bool,
    shield: String,
    name: String,
}

impl RcSection {
    /// `length` is the route's length in nm, from the resistor's head to the via stack beside the
    /// capacitor.
    pub fn new(res: PolyRes, cap: MimArray, stack: &'static Stack, length: i64) -> RcSection {
        RcSection { res, cap, stack, length, plane: false, shield: "vss".into(), name: "rc_section".into() }
    }

    pub fn plane(mut self, plane: bool) -> Self {
        self.plane = plane;
        self
    }

    pub fn shield(mut self, shield: &str) -> Self {
        self.shield = shield.to_string();
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    pub fn build(&self) -> Result<Cell, String> {
        check_name(&self.name, "cell")?;
        check_name(&self.shield, "shield")?;
        if ["in", "out", "sub", "bot"].contains(&self.shield.as_str()) {
            return Err(format!("shield '{}' would join a port of the section", self.shield));
        }
        if self.stack.layer != MET2 {
            return Err(format!(
                "an RC section routes on met2, between the resistor's met1 head and the capacitor's met4, not on {}",
                self.stack.layer.name
            ));
        }
        let resistor = self.res.clone().rail("sub").name("res").build()?;
        let capacitor = self.cap.clone().split(&[1]).name("cap").build()?;
        let head = pin(&resistor, "r1")?;
        let top = pin(&capacitor, "top1")?;

        let mut cell = Cell::new(&self.name);
        cell.notes = resistor.notes.clone();
        cell.ports = ["in", "out", "bot", "sub", &self.shield].iter().map(|port| port.to_string()).collect();

        // RESISTOR
        cell.place(&resistor, 0, 0, "r_", &[("r0", "in"), ("r1", "out"), ("sub", "sub")])?;
        cell.add_pin("in", MET1, pin(&resistor, "r0")?);
        cell.add_pin("sub", MET1, pin(&resistor, "sub")?);

        // ROUTE FROM THE HEAD
        // The plane starts one end clearance into the route, a via pad and a met1 space. Starting the
        // route one via pad inside the head's far edge leaves the plane that space clear of the head,
        // whatever the resistor's width.
        let y = middle(head.y0, head.y1);
        let x0 = head.x1 - self.stack.pad();
        let x1 = x0 + self.length;
        let route = ShieldedRoute::new(self.stack, &[(x0, y), (x1, y)])
            .width(CONDUCTOR)
            .plane(self.plane)
            .net("out")
            .shield(&self.shield);
        let place = route.draw(&mut cell)?;
        if fill_vias(&mut cell, &head, &place.ends[0]) == 0 {
            return Err("no via fits between the resistor's head and the route".into());
        }
        for shield in &place.shields {
            cell.add_pin(&self.shield, MET2, *shield);
        }

        // VIA STACK UP TO MET4
        let end = place.ends[1];
        let via2 = cut(end.x1 - VIA2_5 - VIA2_1A / 2, y, VIA2_1A);
        cell.add(VIA2, via2);
        let via3 = cut(via2.x1 + VIA_STEP + VIA3_1 / 2, y, VIA3_1);
        cell.add(VIA3, via3);
        let half3 = (VIA2_1A / 2 + M3_4).max(VIA3_1 / 2 + VIA3_4);
        let mut pad3 = Rect::new(via2.x0 - M3_4, y - half3, via3.x1 + VIA3_5, y + half3);
        let least = (M3_6 + pad3.height() * GRID - 1) / (pad3.height() * GRID) * GRID;
        pad3.x1 = pad3.x1.max(pad3.x0 + least);
        cell.add(MET3, pad3);

        // CAPACITOR BESIDE THE STACK, ITS TOP BUS CENTRED ON THE ROUTE
        let cap_box = capacitor.bbox().ok_or("capacitor has no shapes")?;
        let dx = pad3.x1 + CAP_GAP - cap_box.x0;
        let dy = y - middle(top.y0, top.y1);
        cell.place(&capacitor, dx, dy, "c_", &[("top1", "out"), ("bot1", "bot")])?;
        let top = top.translate(dx, dy);
        let half4 = (VIA3_1 / 2 + M4_3).max(M4_1 / 2);
        let strap = Rect::new(via3.x0 - M4_3, y - half4, top.x0 + M4_1, y + half4);
        cell.add(MET4, strap);
        cell.add_pin("out", MET4, top);
        cell.add_pin("bot", MET3, pin(&capacitor, "bot1")?.translate(dx, dy));

        cell.comment = format!(
            "{}: generated by wiggen prim rcsection, {}; {}; route on met2, W {} um, {} um, shield {}{}",
            self.name,
            description(&resistor),
            description(&capacitor),
            nm_to_um(CONDUCTOR),
            nm_to_um(self.length),
            self.shield,
            if self.plane { ", plane on met1" } else { "" }
        );
        cell.normalize();
        Ok(cell)
    }
}

fn pin(cell: &Cell, net: &str) -> Result<Rect, String> {
    cell.pins
        .iter()
        .find(|pin| pin.net == net)
        .map(|pin| pin.rect)
        .ok_or_else(|| format!("{} has no pin {net}", cell.name))
}

/// What a placed cell's comment says after its name.
fn description(cell: &Cell) -> String {
    let text = cell.comment.split_once(", ").map(|(_, rest)| rest).unwrap_or(&cell.comment);
    text.to_string()
}
