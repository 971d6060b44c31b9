# ---------------------------------------------------------------------------
# buffer.tcl - buffer core placed and wired in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Sizes are the schematic's, in um, with w the total width and nf its ng.
# Types: p and n are sg13_hv_pmos and sg13_hv_nmos (terminals drain gate
# source), r is rppd (both ends, body in the substrate), c is cap_cmim (top
# plate, bottom plate). Local nets carry a prefix per subcircuit.

#   device            type  w     l     nf   drain     gate      source
set devices {
    ota.xtail         p     48    2     4    tail      pbias     vdd
    ota.xin1          p     48    5     8    a         vr        tail
    ota.xin2          p     48    5     8    b         inn       tail
    ota.xsinka        n     24    16    2    a         nsink     vss
    ota.xsinkb        n     24    16    2    b         nsink     vss
    ota.xclampa       n     10    1     2    vdd       nclamp    a
    ota.xclampb       n     10    1     2    vdd       nclamp    b
    ota.xrefa_top     n     6     1.5   1    a         a         v1n
    ota.xrefa_bot     n     3     1.5   1    v1n       a         vss
    ota.xrefb_top     n     6     1.5   1    b         b         o_v1nb
    ota.xrefb_bot     n     3     1.5   1    o_v1nb    b         vss
    ota.xcross_top    n     6     1.5   1    o_crossc  b         o_vxn
    ota.xcross_bot    n     3     1.5   1    o_vxn     b         vss
    ota.xcross_cas    n     6     1     1    o_c       vcasn     o_crossc
    ota.xrefp_top     p     12    1     1    o_c       o_c       v1p
    ota.xrefp_bot     p     6     1     1    v1p       o_c       vdd
    ota.xoutp_tri     p     6     1     1    v2p       o_c       vdd
    ota.xoutp_cas     p     30    0.8   2    o_psplit  gp        v2p
    ota.xoutp_spl     p     30    0.8   2    out       ncas      o_psplit
    ota.xoutn_spl     n     16    0.8   2    out       vsplitn   o_nsplit
    ota.xoutn_cas     n     16    0.8   2    o_nsplit  gn        v2n
    ota.xoutn_tri     n     3     1.5   1    v2n       a         vss

    upper.xtail       n     8     2     1    u_tail    nbias     vss
    upper.xin1        n     20    4     2    u_d1      v1p       u_tail
    upper.xin2        n     20    4     2    u_d2      v2p       u_tail
    upper.xload1      p     8     1     1    u_lsrc1   u_d1      vdd
    upper.xlcas1      p     16    1     2    u_d1      pcas      u_lsrc1
    upper.xload2      p     8     1     1    u_lsrc2   u_d2      vdd
    upper.xlcas2      p     16    1     2    u_d2      pcas      u_lsrc2
    upper.xcross      p     8     1     1    u_csrc    u_d2      vdd
    upper.xccas       p     16    1     2    u_cross   pcas      u_csrc
    upper.xnref       n     4     3     1    u_cross   u_cross   vss
    upper.xnout       n     4     3     1    u_nsrc    u_cross   vss
    upper.xncas       n     8     1     1    gp        u_nreg    u_nsrc
    upper.xnboost     n     2     1     1    u_nreg    u_nsrc    vss
    upper.xnload      p     1     2     1    u_nreg    pbias     vdd
    upper.xpout       p     8     1     1    u_psrc    u_d1      vdd
    upper.xpcas       p     16    1     2    gp        pcas      u_psrc
    upper.xclamp_sink n     0.5   2     1    u_clamp_ref nbias   vss
    upper.xclamp_top  p     24    0.8   2    u_clamp_mid u_clamp_mid vdd
    upper.xclamp_bot  p     8     0.8   2    u_clamp_ref u_clamp_ref u_clamp_mid
    upper.xclamp      p     4     0.8   1    vss       u_clamp_ref gp
    upper.xcomp       c     15    15    -    gp        vss       -

    lower.xtail       p     16    2     2    l_tail    pbias     vdd
    lower.xin1        p     32    2     2    l_d1      v1n       l_tail
    lower.xin2        p     32    2     2    l_d2      v2n       l_tail
    lower.xload1      n     5     2     1    l_lsrc1   l_d1      vss
    lower.xlcas1      n     24    1     2    l_d1      ncas      l_lsrc1
    lower.xload2      n     5     2     1    l_lsrc2   l_d2      vss
    lower.xlcas2      n     24    1     2    l_d2      ncas      l_lsrc2
    lower.xcross      n     5     2     1    l_csrc    l_d2      vss
    lower.xccas       n     24    1     2    l_cross   ncas      l_csrc
    lower.xpref       p     6     1.5   1    l_cross   l_cross   vdd
    lower.xpout       p     6     1.5   1    l_psrc    l_cross   vdd
    lower.xpcas       p     16    1     2    gn        l_preg    l_psrc
    lower.xpboost     p     4     1     1    l_preg    l_psrc    vdd
    lower.xpload      n     0.5   2     1    l_preg    nbias     vss
    lower.xnout       n     5     2     1    l_nsrc    l_d1      vss
    lower.xncas       n     24    1     2    gn        ncas      l_nsrc
    lower.xclamp_src  p     1     2     1    l_clamp_ref pbias   vdd
    lower.xclamp_top  n     8     0.8   2    l_clamp_ref l_clamp_ref l_clamp_mid
    lower.xclamp_bot  n     24    0.8   2    l_clamp_mid l_clamp_mid vss
    lower.xclamp      n     4     0.8   1    vdd       l_clamp_ref gn
    lower.xcomp       c     18    18    -    gn        vss       -

    bias.xstep        r     1     12.5  -    iref      nbias     vss
    bias.xnref        n     10    4     1    nbias     nbias     vss
    bias.xnpb         n     10    4     1    pbias     nbias     vss
    bias.xppb         p     20    4     1    pbias     pbias     vdd
    bias.xpcasn       p     5     2     1    vcasn     pbias     vdd
    bias.xncasn1      n     12    1     1    vcasn     vcasn     b_casnm
    bias.xncasn2      n     1     2     1    b_casnm   b_casnm   vss
    bias.xnsplit      n     1     2     1    vsplitn   nbias     vss
    bias.xpsplit      p     2     2     1    vsplitn   vsplitn   vdd
    bias.xpncas       p     2     2     1    ncas      pbias     vdd
    bias.xnncas       n     1     4     1    ncas      ncas      vss
    bias.xnpcas       n     1     2     1    pcas      nbias     vss
    bias.xppcas       p     1     4     1    pcas      pcas      vdd
    bias.xpsink       p     6     2     1    nsink     pbias     vdd
    bias.xnsink       n     8     16    1    nsink     nsink     vss
    bias.xpcl         p     1     2     1    nclamp    pbias     vdd
    bias.xcl1         n     10    1     2    nclamp    nclamp    b_clm
    bias.xcl2         n     3     1.5   1    b_clm     b_clm     vss
    bias.xrtail       p     12    2     1    b_rtail   pbias     vdd
    bias.xrin1        p     12    5     2    b_rd1     iref      b_rtail
    bias.xrin2        p     12    5     2    tunit     nbias     b_rtail
    bias.xrdiode      n     16    8     2    b_rd1     b_rd1     vss
    bias.xrmirror     n     16    8     2    tunit     b_rd1     vss
    bias.xunit        n     16    4     2    tunit     tunit     vss

    trim.xunit0       n     1     4     1    t_src0    tunit     vss
    trim.xunit1       n     2     4     2    t_src1    tunit     vss
    trim.xunit2       n     4     4     4    t_src2    tunit     vss
    trim.xunit3       n     8     4     8    t_src3    tunit     vss
    trim.xunit4       n     16    4     16   t_src4    tunit     vss
    trim.xswitch0     n     1     0.45  1    a         trim0     t_src0
    trim.xswitch1     n     1     0.45  1    a         trim1     t_src1
    trim.xswitch2     n     1     0.45  1    a         trim2     t_src2
    trim.xswitch3     n     1     0.45  1    a         trim3     t_src3
    trim.xswitch4     n     1     0.45  1    a         trim4     t_src4
    trim.xfixed       n     16    4     16   t_srcf    tunit     vss
    trim.xswitchf     n     1     0.45  1    b         vdd       t_srcf

    vr.xrdrop1        r     0.5   22    -    vcm       v_r1      vss
    vr.xrdrop2        r     0.5   22    -    v_r1      v_r2      vss
    vr.xrdrop3        r     0.5   22    -    v_r2      v_r3      vss
    vr.xrdrop4        r     0.5   22    -    v_r3      v_vrs     vss
    vr.xsink1         n     5     2     1    v_vrs     nbias     vss
    vr.xsink2         n     2.5   2     1    v_vrs     nbias     vss
    vr.xsrcd          p     5     2     1    v_level   pbias     vdd
    vr.xdiode         n     10    1     1    v_level   v_level   v_vrs
    vr.xsample        p     4     0.45  1    v_level   phi1rb    v_vg
    vr.xkeep1         c     20    20    -    v_vg      vcm       -
    vr.xkeep2         c     25    25    -    v_vg      vcm       -
    vr.xsrcf          p     30    2     2    v_d1      pbias     vdd
    vr.xfollow        n     40    1     4    v_d1      v_vg      vr
    vr.xfold          p     10    1     1    v_fold    ncas      v_d1
    vr.xsinkf         n     5     2     1    v_fold    nbias     vss
    vr.xshunt         n     20    1     2    vr        v_fold    vss
    vr.xrzero         r     1     12    -    v_fold    v_foldz   vss
    vr.xcfold         c     25    25    -    v_foldz   vss       -
    vr.xcvr           c     10    10    -    vr        vss       -
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Rows stand in bands, one left and one right of the trunks. The OTA's own
# rows and the trim DAC stand on the left, one under the other, so that a, b,
# c, tail and the trim sources stay among them. DEV/2 is one half of a split
# device, dummy:DEV a one-finger copy of a finger of DEV with every terminal
# on the row's bulk net. The input pair, the trim replica and the sinks are
# cross-quads over two rows. A - among the tracks leaves one free, to keep
# a and b clear of their neighbours.

#   row            type  bulk     tracks
set rows {
    ota_pair1      p     tail     {a - b - inn vr tail}
    ota_pair2      p     tail     {a - b - inn vr tail}
    ota_sink1      n     vss      {a - b - nsink vss}
    ota_sink2      n     vss      {a - b - nsink vss}
    ota_p          p     vdd      {o_c v2p tail v1p pbias gp o_psplit out ncas vdd}
    ota_n          n     vss      {a b - v1n o_v1nb o_vxn v2n o_crossc gn o_c o_nsplit out vss vcasn vsplitn vdd nclamp}
    upper_p        p     vdd      {gp u_d1 u_lsrc1 u_d2 u_lsrc2 u_csrc u_psrc u_cross u_nreg pcas pbias u_clamp_ref u_clamp_mid vss vdd}
    upper_pair     n     vss      {v1p u_tail v2p u_d1 u_d2 vss}
    upper_n        n     vss      {gp u_tail u_cross u_nsrc u_nreg nbias u_clamp_ref vss}
    lower_p        p     vdd      {v1n l_d1 gn l_d2 v2n l_tail l_cross l_psrc l_preg pbias l_clamp_ref vdd}
    lower_n        n     vss      {gn l_d1 l_lsrc1 l_d2 l_lsrc2 l_csrc l_nsrc l_cross l_preg ncas nbias l_clamp_ref l_clamp_mid vdd vss}
    bias_p         p     vdd      {vdd pbias vcasn vsplitn ncas pcas b_rtail nsink nclamp}
    bias_pair1     p     b_rtail  {b_rtail b_rd1 tunit iref nbias}
    bias_pair2     p     b_rtail  {b_rtail b_rd1 tunit iref nbias}
    bias_n         n     vss      {vss nbias pbias vsplitn pcas vcasn b_casnm ncas nclamp b_clm nsink}
    bias_replica   n     vss      {vss b_rd1 tunit iref nbias}
    trim_units     n     vss      {t_src0 t_src1 t_src2 t_src3 tunit vss}
    trim_unit16    n     vss      {t_src4 tunit vss}
    trim_fixed     n     vss      {t_srcf tunit vss}
    vr_p           p     vdd      {v_d1 v_fold v_level v_vg pbias ncas phi1rb vdd}
    vr_n           n     vss      {vr v_d1 v_vg v_fold v_foldz v_level v_vrs v_r3 v_r2 v_r1 vcm nbias vss}
    trim_switches  n     vss      {a b t_src0 t_src1 t_src2 t_src3 t_src4 t_srcf trim0 trim1 trim2 trim3 trim4 vdd vss}
}

set placement {
    ota_pair1      {dummy:ota.xin1/2 ota.xin1/2 ota.xin2/2 dummy:ota.xin1/2}
    ota_pair2      {dummy:ota.xin1/2 ota.xin2/2 ota.xin1/2 dummy:ota.xin1/2}
    ota_sink1      {dummy:ota.xsinka/2 ota.xsinka/2 ota.xsinkb/2 dummy:ota.xsinka/2}
    ota_sink2      {dummy:ota.xsinka/2 ota.xsinkb/2 ota.xsinka/2 dummy:ota.xsinka/2}
    ota_p          {dummy:ota.xtail ota.xtail dummy:ota.xtail
                    dummy:ota.xrefp_bot ota.xrefp_top ota.xrefp_bot ota.xoutp_tri dummy:ota.xrefp_bot
                    dummy:ota.xoutp_cas ota.xoutp_cas ota.xoutp_spl dummy:ota.xoutp_spl}
    ota_n          {dummy:ota.xrefa_bot ota.xrefa_top ota.xrefa_bot ota.xoutn_tri dummy:ota.xrefa_bot
                    dummy:ota.xclampa ota.xclampa ota.xclampb dummy:ota.xclampa
                    dummy:ota.xrefa_bot ota.xrefb_bot ota.xcross_bot ota.xrefb_top ota.xcross_top dummy:ota.xrefa_bot
                    ota.xcross_cas dummy:ota.xoutn_cas ota.xoutn_cas ota.xoutn_spl dummy:ota.xoutn_spl}
    upper_p        {dummy:upper.xload1 upper.xload1 upper.xpout upper.xload2 upper.xcross dummy:upper.xload1
                    dummy:upper.xlcas1 upper.xlcas1 upper.xpcas upper.xlcas2 upper.xccas dummy:upper.xlcas1
                    upper.xnload
                    dummy:upper.xclamp_bot upper.xclamp_bot upper.xclamp dummy:upper.xclamp_bot upper.xclamp_top}
    upper_pair     {dummy:upper.xin1/2 upper.xin1/2 upper.xin2/2 upper.xin2/2 upper.xin1/2 dummy:upper.xin1/2}
    upper_n        {upper.xncas upper.xnboost upper.xtail upper.xclamp_sink
                    dummy:upper.xnref upper.xnref upper.xnout dummy:upper.xnref}
    lower_p        {dummy:lower.xin1/2 lower.xin1/2 lower.xin2/2 lower.xin2/2 lower.xin1/2 dummy:lower.xin1/2
                    lower.xpcas lower.xpboost dummy:lower.xpref lower.xpref lower.xpout dummy:lower.xpref
                    lower.xtail lower.xclamp_src}
    lower_n        {dummy:lower.xlcas1 lower.xlcas1 lower.xncas lower.xlcas2 lower.xccas dummy:lower.xlcas1
                    dummy:lower.xload1 lower.xload1 lower.xnout lower.xload2 lower.xcross dummy:lower.xload1
                    lower.xpload
                    dummy:lower.xclamp_top lower.xclamp_top lower.xclamp dummy:lower.xclamp_top lower.xclamp_bot}
    bias_p         {dummy:bias.xppb bias.xppb bias.xpcasn bias.xpsplit bias.xpncas bias.xpsink bias.xpcl
                    bias.xrtail dummy:bias.xrtail bias.xppcas}
    bias_pair1     {dummy:bias.xrin1/2 bias.xrin1/2 bias.xrin2/2 dummy:bias.xrin1/2}
    bias_pair2     {dummy:bias.xrin1/2 bias.xrin2/2 bias.xrin1/2 dummy:bias.xrin1/2}
    bias_n         {dummy:bias.xnref bias.xnref bias.xnpb bias.xnsplit bias.xnpcas dummy:bias.xnref
                    bias.xncasn1 bias.xncasn2 bias.xnncas bias.xcl1 bias.xcl2 bias.xnsink}
    bias_replica   {dummy:bias.xrdiode bias.xrdiode bias.xrmirror dummy:bias.xrdiode bias.xunit bias.xstep}
    trim_units     {dummy:trim.xunit0 trim.xunit0 trim.xunit1 trim.xunit2 trim.xunit3 dummy:trim.xunit0}
    trim_unit16    {dummy:trim.xunit4 trim.xunit4 dummy:trim.xunit4}
    trim_fixed     {dummy:trim.xfixed trim.xfixed dummy:trim.xfixed}
    vr_p           {dummy:vr.xsrcf vr.xsrcf vr.xsrcd dummy:vr.xsrcf vr.xfold vr.xsample}
    vr_n           {dummy:vr.xfollow vr.xfollow vr.xdiode dummy:vr.xfollow vr.xshunt
                    vr.xsink1 vr.xsink2 vr.xsinkf vr.xrzero vr.xrdrop4 vr.xrdrop3 vr.xrdrop2 vr.xrdrop1}
    trim_switches  {trim.xswitch0 trim.xswitch1 trim.xswitch2 trim.xswitch3 trim.xswitch4 trim.xswitchf}
}

# left rows placed by the local trunk of a net, with the row's first column
# on that net over the trunk, or from the left edge (start), rather than
# ending level with the longest
set row_align {
    ota_pair1      a
    trim_switches  b
    trim_units     start
}

#   left           right
set bands {
    upper_p        upper_n
    ota_p          upper_pair
    ota_n          lower_p
    ota_pair1      lower_n
    ota_pair2      bias_pair1
    ota_sink1      bias_pair2
    ota_sink2      bias_replica
    trim_switches  bias_p
    trim_units     bias_n
    trim_unit16    vr_n
    trim_fixed     vr_p
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# Vertical Metal4 columns between the left and right rows. Every net on more
# than one row, and every port, has one, either in this spine or as a local
# trunk among the left rows; nets that share a column lie in different bands,
# top to bottom, so a resize cannot make them meet.

set trunks {
    {vss}
    {vdd}
    {u_cross vr}
    {u_nreg inn}
    {gp trim4}
    {v1p}
    {v2p}
    {out}
    {u_d1 l_d1 trim0}
    {u_d2 l_d2 trim1}
    {u_tail l_cross trim2}
    {u_clamp_ref l_preg trim3}
    {l_clamp_ref b_rtail}
    {b_rd1}
    {iref}
    {tunit}
    {nsink}
    {nclamp}
    {vsplitn}
    {vcasn}
    {ncas}
    {nbias}
    {pcas}
    {pbias}
    {v1n}
    {gn}
    {v2n}
    {vcm}
    {phi1rb}
    {v_vg}
    {v_level}
    {v_d1}
    {v_fold}
    {v_foldz}
}

# high-impedance OTA nodes and the trim sources behind their switches, kept
# out of the spine
set local_trunks {a b tail o_c t_src0 t_src1 t_src2 t_src3 t_src4 t_srcf}

set ports {vcm vr inn out phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss}

# caps beside a short row or beside the cap before them, with the depths of
# their bottom and top straps below the cap's top edge; a top strap "below"
# passes under the cap beside, which must be the smaller one
#   cap          beside       bottom  top
set caps {
    upper.xcomp  upper_n      1.5     5.5
    lower.xcomp  lower_p      1.5     5.5
    vr.xcvr      vr_n         1.5     5.5
    vr.xcfold    vr.xcvr      1.5     below
    vr.xkeep1    vr_p         1.5     5.5
    vr.xkeep2    vr.xkeep1    1.5     below
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
# Distances follow the generators' own drawing: source and drain columns at
# l + 0.38 pitch, Metal1 from 0.07 above the diffusion edge, the gate contact
# 0.22 below it.

set grid       0.005
set gap        2.0
set tap_height 1.0
set tap_space  1.2
set pitch      0.7
set trunk_pitch 1.0
set track_offset 1.0

proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {layer lower upper x y {size 0.3} {pad 0.4}} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tap {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diff hvpsd; set cont hvpsc
    } else {
        set diff hvnsd; set cont hvnsc
    }
    set yc [expr {($y1 + $y2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.15}] [expr {$x2 - 0.2}] [expr {$yc + 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.25}] [expr {$x2 - 0.1}] [expr {$yc + 0.25}]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

foreach {name type w l nf drain gate source} $devices {
    set device($name) [list $type $w $l $nf $drain $gate $source]
}

# one placed device: name type w_finger l nf drain gate source
proc expand {token bulk} {
    set dummy [string match dummy:* $token]
    if {$dummy} {set token [string range $token 6 end]}
    set half [string match */2 $token]
    if {$half} {set token [string range $token 0 end-2]}
    lassign $::device($token) type w l nf drain gate source
    if {$type eq "p" || $type eq "n"} {
        set finger [expr {double($w) / $nf}]
        if {$half && $nf % 2 == 1 && $nf > 1} {error "$token has $nf fingers, which do not halve"}
        if {$half} {set nf [expr {max(1, $nf / 2)}]}
        if {$half && $nf == 1 && $finger > double($w) / 2} {
            set finger [expr {double($w) / 2}]
        }
        if {$dummy} {
            set nf 1
            set drain $bulk; set gate $bulk; set source $bulk
        }
        set w $finger
    }
    return [list $token $type $w $l $nf $drain $gate $source]
}

proc members {row bulk} {
    set result {}
    foreach token [dict get $::placement $row] {
        lappend result [expand $token $bulk]
    }
    return $result
}

# tallest finger or resistor, which sets the row's height
proc finger_height {members} {
    set height 0
    foreach member $members {
        lassign $member token kind w l
        set height [expr {max($height, $kind eq "r" ? $l + 0.5 : $w)}]
    }
    return $height
}

foreach {row type bulk tracks} $rows {
    set row_type($row) $type
    set row_bulk($row) $bulk
    set row_tracks($row) $tracks
    set height [finger_height [members $row $bulk]]
    set row_height($row) [expr {$tap_height + $tap_space + $height + max($track_offset + ([llength $tracks] - 1) * $pitch + 0.7, 3.7)}]
}

# length from the row's start to its end, as draw_row steps along it
proc row_length {row} {
    set x 2.3
    foreach member [members $row $::row_bulk($row)] {
        lassign $member token kind w l nf
        if {$kind eq "r"} {
            set x [expr {$x + $w / 2.0 + 1.0 + $::gap}]
        } else {
            set x [expr {$x + $nf * ($l + 0.38) + $::gap}]
        }
    }
    return [expr {$x - $::gap + ($::side($row) eq "left" ? 2.0 : 1.0)}]
}

# offset of the row's first source or drain column on a net
proc first_column {row net} {
    set x 2.3
    foreach member [members $row $::row_bulk($row)] {
        lassign $member token kind w l nf drain gate source
        if {$kind eq "r"} {
            set x [expr {$x + $w / 2.0 + 1.0 + $::gap}]
            continue
        }
        set step [expr {$l + 0.38}]
        set outer [expr {$nf % 2 == 0 ? $source : $drain}]
        set inner [expr {$nf % 2 == 0 ? $drain : $source}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {($k % 2 == 0 ? $outer : $inner) eq $net} {return [expr {$x + $k * $step}]}
        }
        set x [expr {$x + $nf * $step + $::gap}]
    }
    error "row $row has no source or drain on $net"
}

# ---------------------------------------------------------------------------
# Drawing a row
# ---------------------------------------------------------------------------
# From the top: tap, devices standing on yb, gate contacts, tap, tracks. The
# tracks start over the bottom tap, where Metal3 is free, to keep the stubs
# short. The stubs of gates, sources, drains and taps go down in Metal2 to
# their tracks.

proc draw_row {row x0 y_top} {
    global gap tap_height tap_space pitch track_offset stubs track_y
    set type $::row_type($row)
    set bulk $::row_bulk($row)
    set ::row_start($row) $x0
    set members [members $row $bulk]
    set yb [expr {$y_top - $tap_height - $tap_space - [finger_height $members]}]
    set x [expr {$x0 + 2.3}]
    set columns {}
    foreach member $members {
        lassign $member token kind w l nf drain gate source
        set name "[string map {. _} $token]_[incr ::count]"

        if {$kind eq "r"} {
            set y1 [expr {$yb - 0.37}]
            box [on_grid $x]um [on_grid $y1]um [on_grid $x]um [on_grid $y1]um
            magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
            set cx [expr {$x + $w / 2.0}]
            set top [expr {$y1 + $l + 0.71}]
            rect m2 [expr {$cx - 0.15}] [expr {$top - 0.15}] [expr {$cx + 1.15}] [expr {$top + 0.15}]
            lappend columns [list [expr {$cx + 1.0}] $drain [expr {$top + 0.15}]]
            lappend columns [list $cx $gate [expr {$y1 + 0.15}]]
            set x [expr {$cx + 1.0 + $gap}]
            continue
        }

        set step [expr {$l + 0.38}]
        set cx [expr {$x + $nf * $step / 2.0}]
        set width [expr {$nf * $step + 0.3 + ($kind eq "p" ? 1.24 : 0)}]
        set x1 [expr {$cx - $width / 2.0}]
        set y1 [expr {$yb - ($kind eq "p" ? 0.62 : 0.37)}]
        box [on_grid $x1]um [on_grid $y1]um [on_grid $x1]um [on_grid $y1]um
        set generator [expr {$kind eq "p" ? "sg13g2::sg13_hv_pmos" : "sg13g2::sg13_hv_nmos"}]
        set parameters [list w $w l $l nf $nf topc 0 botc 1 viagate 0]
        if {$nf > 1} {lappend parameters conn_gates 1}
        magic::gencell $generator $name {*}$parameters

        # the stubs below assume the generator's outline
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set height [expr {$w + ($kind eq "p" ? 1.24 : 0.55)}]
        if {abs($bx2 - $bx1 - $width) > 0.01 || abs($by2 - $by1 - $height) > 0.01} {
            error "$name is [expr {$bx2 - $bx1}] by [expr {$by2 - $by1}] um, not $width by $height"
        }

        # gate: Metal1 bar to a via left of the first column
        set yg [expr {$yb - 0.22}]
        set xg [expr {$x - 0.8}]
        rect m1 [expr {$xg - 0.2}] [expr {$yb - 0.30}] [expr {$nf == 1 ? $cx : $x}] [expr {$yb - 0.14}]
        via via1 m1 m2 $xg $yg
        lappend columns [list $xg $gate [expr {$yg + 0.2}]]
        # with an even count the sources take the outer columns, as the
        # schematic's drain and source areas assume
        set outer [expr {$nf % 2 == 0 ? $source : $drain}]
        set inner [expr {$nf % 2 == 0 ? $drain : $source}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $outer : $inner}]
            lappend columns [list [expr {$x + $k * $step}] $net [expr {$yb + 0.5}]]
        }
        set x [expr {$x + $nf * $step + $gap}]
    }
    set x_end [expr {$x0 + [row_length $row]}]

    # taps, tied by a stub at the end nearer the trunks
    set top_tap [list [expr {$y_top - $tap_height}] $y_top]
    set bottom_tap [list [expr {$yb - 1.2 - $tap_height}] [expr {$yb - 1.2}]]
    set x_tie [expr {$::side($row) eq "left" ? $x_end - 0.5 : $x0 + 0.5}]
    foreach ends [list $top_tap $bottom_tap] {
        lassign $ends y1 y2
        tap $type $x0 $y1 $x_end $y2
        via via1 m1 m2 $x_tie [expr {($y1 + $y2) / 2.0}]
    }
    lappend columns [list $x_tie $bulk [expr {$y_top - $tap_height / 2.0 + 0.2}]]
    if {$type eq "p"} {
        set y1 [expr {[lindex $bottom_tap 0] - 0.62}]
        if {$::well_bottom($row) ne ""} {set y1 $::well_bottom($row)}
        rect nwell [expr {$x0 - 0.62}] $y1 [expr {$x_end + 0.62}] [expr {$y_top + 0.62}]
    }

    # tracks, one per net
    set index 0
    foreach net $::row_tracks($row) {
        if {$net ne "-"} {dict set track_y $row $net [expr {$yb - $track_offset - $index * $pitch}]}
        incr index
    }
    foreach column $columns {
        lassign $column cx net ytop
        if {![dict exists $track_y $row $net]} {
            error "row $row has no track for $net"
        }
        set yt [dict get $track_y $row $net]
        rect m2 [expr {$cx - 0.15}] [expr {$yt - 0.2}] [expr {$cx + 0.15}] $ytop
        via via2 m2 m3 $cx $yt
        lappend stubs [list $row $net $cx]
    }
    return $x_end
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

drc off
snap internal
load buffer
box 0 0 0 0

set stubs {}
set track_y [dict create]
set count 0

set y_top 0
set above(left) ""
set above(right) ""
foreach {left right} $bands {
    foreach row [list $left $right] where {left right} {
        set band_top($row) $y_top
        set side($row) $where
        set well_bottom($row) ""

        # a well shared with the row above on the same side
        set upper $above($where)
        if {$upper ne "" && $row_type($row) eq "p" && $row_type($upper) eq "p"
                && $row_bulk($row) eq $row_bulk($upper)} {
            set well_bottom($upper) $y_top
        }
        set above($where) $row
    }
    set y_top [expr {$y_top - max($row_height($left), $row_height($right))}]
}

# left rows first, ending level with the longest, then the trunks' place,
# then right rows
set left_end 0
foreach {left right} $bands {
    set left_end [expr {max($left_end, [row_length $left])}]
}
# local trunks stand among their own left rows, where they leave the least
# track; a via beside a stub's via would leave a notch in the track, and a
# and b keep 6 um apart
proc local_trunk_clear {net x} {
    foreach stub $::stubs {
        lassign $stub row stub_net cx
        if {$stub_net eq $net && abs($cx - $x) > 0.001 && abs($cx - $x) < 0.75} {return 0}
    }
    foreach other $::local_trunks {
        set space [expr {"$net $other" in {"a b" "b a"} ? 6.0 : 1.0}]
        if {$other ne $net && [info exists ::trunk_x($other)] && abs($::trunk_x($other) - $x) < $space} {return 0}
    }
    return 1
}

proc place_local_trunk {net} {
    set rows [dict create]
    foreach stub $::stubs {
        lassign $stub row stub_net cx
        if {$stub_net eq $net && $::side($row) eq "left"} {dict lappend rows $row $cx}
    }

    # the stub column that leaves the least track in all
    set best ""
    dict for {row xs} $rows {
        foreach x $xs {
            set length 0
            dict for {other others} $rows {
                lappend others $x
                set length [expr {$length + [tcl::mathfunc::max {*}$others] - [tcl::mathfunc::min {*}$others]}]
            }
            if {$best eq "" || $length < $best} {
                set best $length
                set middle $x
            }
        }
    }
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        if {[local_trunk_clear $net $x]} break
    }
    if {$step == 400} {error "no place for the local trunk of $net"}
    set ::trunk_x($net) [on_grid $x]
}

foreach {left right} $bands {
    if {[dict exists $row_align $left]} continue
    set row_end($left) [draw_row $left [expr {$left_end - [row_length $left]}] $band_top($left)]
}

dict for {row net} $row_align {
    if {$net eq "start"} {
        set x0 0
    } else {
        if {![info exists trunk_x($net)]} {place_local_trunk $net}
        set x0 [expr {$trunk_x($net) - [first_column $row $net]}]
    }
    if {$x0 < 0 || $x0 + [row_length $row] > $left_end} {error "row $row does not fit beside the trunk of $net ($x0)"}
    set row_end($row) [draw_row $row $x0 $band_top($row)]
}
foreach net $local_trunks {
    if {![info exists trunk_x($net)]} {place_local_trunk $net}
}

set x_spine [expr {$left_end + 2.0}]
set x_right [expr {$x_spine + ([llength $trunks] - 1) * $trunk_pitch + 2.0}]
foreach {left right} $bands {
    set row_end($right) [draw_row $right $x_right $band_top($right)]
}

# ---------------------------------------------------------------------------
# Compensation caps
# ---------------------------------------------------------------------------
# Each beside a short row or the cap before it, level with the top of the
# band, where no track runs. The bottom plate leaves by a Metal5 strap and
# the top plate by a TopMetal1 strap, each dropped to its trunk.

set column 0
foreach group $trunks {
    foreach net $group {set trunk_x($net) [expr {$x_spine + $column * $trunk_pitch}]}
    incr column
}

set strap_y [dict create]
foreach {token row bottom_depth top_depth} $caps {
    lassign $device($token) kind w l nf top bottom
    set size [expr {$w + 1.2}]
    set x1 [expr {$row_end($row) + 3.0}]
    set y2 [expr {$band_top($row) - 1.0}]
    set y1 [expr {$y2 - $size}]
    set row_end($token) [expr {$x1 + $size}]
    set band_top($token) $band_top($row)
    set cap_bottom($token) $y1
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x1]um [on_grid $y1]um
    magic::gencell sg13g2::cap_cmim [string map {. _} $token] w $w l $l
    set near [expr {$x1 < $x_spine ? $x1 + $size - 1.0 : $x1 + 1.0}]

    set ys [expr {$y2 - $bottom_depth}]
    set xt $trunk_x($bottom)
    rect m5 [expr {min($xt, $near) - 0.5}] [expr {$ys - 0.5}] [expr {max($xt, $near) + 0.5}] [expr {$ys + 0.5}]
    via via4 m4 m5 $xt $ys
    dict lappend strap_y $bottom $ys

    if {$top_depth eq "below"} {
        # TopMetal1 space (1.64 um) to the top plate of the cap beside, which
        # stops 0.8 um inside its outline
        set ys [expr {$cap_bottom($row) - 2.1}]
        if {$ys + 1.0 < $y1 + 1.8} {error "$token is too small to take its strap below $row"}
    } else {
        set ys [expr {$y2 - $top_depth}]
    }
    set xt $trunk_x($top)
    set xc [expr {$x1 + $size / 2.0}]
    rect m6 [expr {min($xt, $xc) - 1.0}] [expr {$ys - 1.0}] [expr {max($xt, $xc) + 1.0}] [expr {$ys + 1.0}]
    via via5 m5 m6 $xt $ys 0.62 1.3
    via via4 m4 m5 $xt $ys
    dict lappend strap_y $top $ys
}

# ---------------------------------------------------------------------------
# Trunks and tracks
# ---------------------------------------------------------------------------

foreach net $local_trunks {lappend trunks [list $net]}
set column 0
foreach group $trunks {
    set last ""
    foreach net $group {
        set xt $trunk_x($net)
        set ys {}
        dict for {row nets} $track_y {
            if {[dict exists $nets $net]} {lappend ys [dict get $nets $net]}
        }
        if {[dict exists $strap_y $net]} {lappend ys {*}[dict get $strap_y $net]}
        if {$ys eq ""} {error "trunk $net is on no row"}
        set high [tcl::mathfunc::max {*}$ys]
        set low [tcl::mathfunc::min {*}$ys]
        if {$last ne "" && $high + 1.0 > $last} {error "trunk $net overlaps in column $column"}
        set last $low
        set extent($net) [list $low $high]
        rect m4 [expr {$xt - 0.25}] [expr {$low - 0.2}] [expr {$xt + 0.25}] [expr {$high + 0.2}]
    }
    incr column
}

dict for {row nets} $track_y {
    dict for {net yt} $nets {
        set xs {}
        foreach stub $stubs {
            lassign $stub stub_row stub_net cx
            if {$stub_row eq $row && $stub_net eq $net} {lappend xs $cx}
        }
        if {[info exists trunk_x($net)] && $side($row) eq "left"} {
            lappend xs $trunk_x($net)
            via via3 m3 m4 $trunk_x($net) $yt
        } elseif {[info exists trunk_x($net)]} {
            # right rows cross the trunks on Metal5, clear of the left rows' tracks
            lappend xs [expr {$x_right - 0.6}]
            via via3 m3 m4 [expr {$x_right - 0.6}] $yt
            via via4 m4 m5 [expr {$x_right - 1.2}] $yt
            rect m4 [expr {$x_right - 1.4}] [expr {$yt - 0.2}] [expr {$x_right - 0.4}] [expr {$yt + 0.2}]
            rect m5 [expr {$trunk_x($net) - 0.2}] [expr {$yt - 0.2}] [expr {$x_right - 1.0}] [expr {$yt + 0.2}]
            via via4 m4 m5 $trunk_x($net) $yt
        } else {
            set rows_with 0
            dict for {other other_nets} $track_y {
                if {[dict exists $other_nets $net]} {incr rows_with}
            }
            if {$rows_with > 1} {error "net $net spans rows without a trunk"}
        }
        if {[llength $xs] < 2} {error "track $net of $row connects nothing"}
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set order 0
foreach net $ports {
    lassign $extent($net) low high
    set xt $trunk_x($net)
    box [on_grid [expr {$xt - 0.25}]]um [on_grid [expr {$high - 0.2}]]um [on_grid [expr {$xt + 0.25}]]um [on_grid [expr {$high + 0.2}]]um
    label $net c m4
    select area label
    port make [incr order]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build gds]
select top cell
puts "buffer: [box values]"
foreach {row type bulk tracks} $rows {
    puts [format "row %-14s %6.1f um to %6.1f um, %5.1f um high, from %6.1f um to %6.1f um" $row $band_top($row) \
        [expr {$band_top($row) - $row_height($row)}] $row_height($row) $row_start($row) $row_end($row)]
}
foreach net [lsort [array names extent]] {
    puts [format "trunk %-10s %8.1f %8.1f" $net {*}$extent($net)]
}
gds write [file join $root build gds buffer.gds]
quit -noprompt
