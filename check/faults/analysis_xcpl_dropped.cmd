tclsh tests/run.tcl tests/t_analysis_paper28.tcl
