# what the characteriser needs to know of each cell beyond its CDL, LEF and
# netlist; functions are written in Liberty's syntax

namespace eval char {
    variable cells {
        twg_hvinv_1 {kind logic functions {Y !A}}
        twg_hvbuf_2 {kind logic functions {X A}}
        twg_slpdrv_4 {kind logic functions {X A}}
        twg_tiehi   {kind tie functions {HI 1}}
        twg_tielo   {kind tie functions {LO 0}}
        twg_hdrsw_1 {kind switch switch SLEEP virtual VDDV}
        twg_hdrsw_4 {kind switch switch SLEEP virtual VDDV}
        twg_ftrsw_1 {kind switch switch SLEEP_B virtual VSSV polarity footer}
        twg_tap     {kind tap}
        twg_fill_1  {kind filler}
        twg_fill_2  {kind filler}
        twg_fill_4  {kind filler}
        twg_rdff_1  {kind retention clock CLK data D output Q save SAVE restore RESTORE
                     primary VDDV backup VDD style balloon}
    }
}
