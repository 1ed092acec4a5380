// The mirror adder with one finger per device in eight gate columns (11 sites,
// 27.53 um2), a density case for the generator and not a library cell

use osadderstudy::stick::{Band, Half, Stick};

pub fn stick() -> Stick {
    // Majority stage, COUT inverter below; sum stage, S inverter above
    let lower_n = "COUT COUTB VGND B n2 A VGND A (n1) B COUTB CIN n2";
    let lower_p = "COUT COUTB VPWR B p2 A VPWR A (p1) B COUTB CIN p2";
    let upper_n = "S SB VGND A m1 COUTB SB CIN (m3) A (m2) B VGND B m1 CIN VGND";
    let upper_p = "S SB VPWR A q1 COUTB SB CIN (q3) A (q2) B VPWR B q1 CIN VPWR";
    Stick::new("osa_dense_mirror", "A B CIN VGND VNB VPB VPWR COUT S", "COUT S")
        .nets("COUTB SB n1 n2 m1 m2 m3 p1 p2 q1 q2 q3")
        .run(Half::Lower, Band::N, 7, 420, lower_n)
        .run(Half::Lower, Band::P, 7, 975, lower_p)
        .run(Half::Upper, Band::P, 3, 975, upper_p)
        .run(Half::Upper, Band::N, 3, 420, upper_n)
        // Strips at slots 12 and 16 carry A and B through both halves and
        // are contacted in both rows, so that no gate net needs a channel
        .contact(Half::Lower, &[8], "COUTB")
        .contact(Half::Lower, &[10], "B")
        .contact(Half::Lower, &[12, 14], "A")
        .contact(Half::Lower, &[16], "B")
        .contact(Half::Upper, &[4], "SB")
        .contact(Half::Upper, &[6], "A")
        .contact(Half::Upper, &[10], "CIN")
        .contact(Half::Upper, &[12], "A")
        .contact(Half::Upper, &[14, 16], "B")
        .contact(Half::Upper, &[18], "CIN")
        .pin("A", (5, 4250), (7, 4250))
        .pin("B", (15, 1190), (17, 1190))
        .pin("CIN", (17, 4250), (19, 4250))
        .pin("COUT", (7, 1530), (7, 1870))
        .pin("S", (3, 3570), (3, 3910))
}
