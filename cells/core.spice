.subckt core vdd vss iref vref rst inn out fold_a fold_b vbn bias_fast trim4 trim3 trim2 trim1 trim0
xota vdd vss iref vref inn out fold_a fold_b vbn ota
xtrim vdd vss vbn bias_fast trim4 trim3 trim2 trim1 trim0 fold_a fold_b trim_dac
xfeedback vdd vss rst inn out vref feedback
.ends
