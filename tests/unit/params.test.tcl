# ==============================================================================
# params.test.tcl   units, grid and parameter checks
# ==============================================================================

check  nm_on_grid            {blotile::nm 0.135}            135
check  nm_negative           {blotile::nm -0.04}            -40
fails  nm_off_grid           {blotile::nm 0.1351}           {BLOTILE GRID}  *off*grid*
fails  nm_half_step          {blotile::nm 0.0025}           {BLOTILE GRID}  *off*grid*
fails  nm_text               {blotile::nm abc}              {BLOTILE VALUE} {*not a number*}
fails  rule_unknown          {blotile::rule Gat.zz}         {BLOTILE NORULE} *Gat.zz*
check  rule_value            {blotile::rule Gat.a}          0.13

# Zero, negative, off-grid, unknown and garbled parameters
fails  param_zero            {blotile::sw_nmos -w 0}        {BLOTILE PARAM} {*-w must be a positive length*}
fails  param_negative        {blotile::cmim_unit -l -5}     {BLOTILE PARAM} {*-l must be a positive length*}
fails  param_off_grid        {blotile::rppd_unit -l 3.601}  {BLOTILE GRID}  {*off the 0.005 um grid*}
fails  param_unknown         {blotile::rppd_unit -r 250}    {BLOTILE PARAM} {*unknown parameter -r*}
fails  param_no_dash         {blotile::rppd_unit w 4}       {BLOTILE PARAM} {*unknown parameter w*}
fails  param_odd_count       {blotile::cmim_unit -w}        {BLOTILE PARAM} *pairs*
fails  param_text            {blotile::cmim_unit -w big}    {BLOTILE PARAM} {*positive length*}
fails  param_count_zero      {blotile::sw_nmos -nf 0}       {BLOTILE PARAM} {*-nf must be a whole number*}
fails  param_count_fraction  {blotile::sw_nmos -nf 2.5}     {BLOTILE PARAM} {*-nf must be a whole number*}
fails  param_type            {blotile::mos_fingers 0 0 -type q} {BLOTILE PARAM} {*-type must be n or p*}
fails  backend_unknown       {blotile::use_backend klayout} {BLOTILE PARAM} {*unknown back end*}
fails  rect_off_grid         {blotile::rect metal1 0 0 162 200} {BLOTILE GRID} {*off the 5 nm grid*}
fails  rect_empty            {blotile::rect metal1 0 0 0 200}   {BLOTILE GEOMETRY} {*empty box*}
fails  ports_unknown         {blotile::ports [blotile::rppd_unit] {PLUS GATE}} {BLOTILE PARAM} {*no port named GATE*}
