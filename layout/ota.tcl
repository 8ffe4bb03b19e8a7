# OTA 1 cell

namespace eval ota {
    # input pair and CMFB sinks ABBA on shared sources, PMOS sources ABBA on vdd
    variable nmos {
        {0.13 0.3 {rtp outp} {p1}}
        {0.13 0.3 {rtp vcm rtn} {p2 p2}}
        {0.13 0.3 {rbp cms cms rbn} {p1 p1b p1}}
        {0.13 0.3 {outp vcm outn} {prst prst}}
        {0.5 2.0 {outp sp} {vbnc}}
        {2.0 1.0 {sp vss sn vss sp} {cmg cmg cmg cmg}}
        {0.5 2.0 {sn outn} {vbnc}}
        {1.0 4.0 {fn tail fp tail fn} {inp inn inn inp}}
        {2.0 2.0 {vss tail vss tail vss} {vbn vbn vbn vbn}}
        {0.13 0.3 {rbp vbcm rbn} {p2 p2}}
        {0.13 0.3 {cms vbcm} {prst}}
        {0.13 0.3 {rtn outn} {p1}}
    }
    variable pmos {
        {0.13 0.6 {rtp outp} {p1b}}
        {0.13 0.6 {rtp vcm rtn} {p2b p2b}}
        {0.13 0.6 {outp vcm outn} {prstb prstb}}
        {0.5 2.0 {fn outn fn} {vbpc vbpc}}
        {2.0 2.0 {vdd fn vdd fp vdd fp vdd fn vdd} {vbp vbp vbp vbp vbp vbp vbp vbp}}
        {0.5 2.0 {fp outp fp} {vbpc vbpc}}
        {0.13 0.6 {rtn outn} {p1b}}
    }
    variable tracks {
        vss tail fn fp sp sn inp inn vbn vbnc cmg cms rbp rbn vbcm p1 p2 prst
        outp outn rtp rtn vcm p1b p2b prstb vbp vbpc vdd
    }
    variable caps {
        {outp cms 8.0 above}
        {outn cms 8.0 above}
        {rtp rbp 8.0 below}
        {rtn rbn 8.0 below}
    }
    variable ports {
        inp inn outp outn cms cmg vcm vbp vbpc vbn vbnc vbcm
        p1 p1b p2 p2b prst prstb vdd vss
    }
}

proc ota::draw {} {
    variable nmos
    variable pmos
    variable tracks
    variable caps
    variable ports
    variable track_y
    load ota -silent
    lassign [lay::channel_cell $nmos $pmos $tracks $caps $ports] width track_y
}
