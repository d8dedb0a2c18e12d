# spec_bad.tcl: malformed spec tables for tests/test_spec.tcl. Each case changes one
# command of spec/spec.tcl (found by the pattern of its first line): the regsub `from` ->
# `to` on that command; the reader must fail naming the file, the command's first line and
# the `want` text.
# name            first-line pattern      from                      to                     want
set bad {
    bad_side        {^row usrc_comp }      {side max}                {side mx}              {side 'mx'}
    bad_kind        {^row usrc_rout }      {kind binding}            {kind bindng}          {kind 'bindng'}
    bad_unit        {^row usrc_leak }      {unit nA}                 {unit nanoamp}         {unit 'nanoamp'}
    bad_limit       {^row dnl }            {limit 0.5}               {limit half}           {limit 'half'}
    unknown_key     {^row inl }            {stat mean\+3sigma}       {stat mean+3sigma colour red} {unknown key 'colour'}
    missing_key     {^row usrc_sigma }     {side max }               {}                     {missing key 'side'}
    past_factor2    {^row power }          {limit 9.4}               {limit 19.0}           {factor 2}
    unknown_corner  {^condition corners_ci} {tt ss ff}               {tt ss xx}             {unknown corner 'xx'}
    too_hot         {^condition temps}     {125}                     {150}                  {above the kit's top}
    bad_count       {^condition mc_samples_ci} {40}                  {forty}                {not a count}
    unknown_command {^row area }           {^row area }              {rwo area }            {unknown command 'rwo'}
    duplicate_row   {^row sfdr }           {^row sfdr }              {row sndr }            {already defined}
    res_not_number  {^row usrc_ab_sys }    {res 0.0001}              {res tiny}             {res 'tiny' is not a number}
    res_negative    {^row usrc_ab_sys }    {res 0.0001}              {res -0.0001}          {res '-0.0001' is not positive}
    ucas_reversed   {^condition ucas_window} {1.22 1.28}             {1.28 1.22}            {lo 1.28 is not below hi 1.22}
    ucas_not_current {^condition ucas_replica} {4e-6}                {4uA}                  {is not a current}
    unknown_res_corner {^condition res_corners_ci} {typ bcs wcs}     {typ bcs wc}           {unknown resistor corner 'wc'}
    unknown_mc_res   {^condition mc_conditions_ci} {ss wcs 125}     {ss nokit 125}         {unknown resistor corner 'nokit'}
    unknown_mc_mos   {^condition mc_conditions } {ff bcs 125}       {xx bcs 125}           {unknown corner 'xx'}
    mc_too_hot       {^condition mc_conditions_ci} {ss wcs 125}     {ss wcs 150}           {above the kit's top}
    mc_short         {^condition mc_conditions } {tt typ -40 3.3}   {tt typ -40}           {is not \{mos res temp supply\}}
    mc_twice         {^condition mc_conditions_ci} {ss wcs 125 3.3} {ff bcs -40.0 3.3}     {given twice}
    mc_skip_not_ci   {^condition mc_skip_rc_ci} {ss wcs 125 3.3}     {tt typ -40 3.3}       {is not one of mc_conditions_ci}
    mc_samples_cell  {^condition mc_samples_ci_cells} {200}          {1}                    {not a count of at least 2}
    ratio_sys_bad    {^condition ratio_sys_max} {0.0025}             {0.25%}                {is not a relative ratio error}
    agnd_step_bad    {^condition agnd_step}  {1e-3}                  {1}                    {is not a voltage step}
    rc_pair_missing {^condition rc_pairs}  {sf hrhc }                {}                     {corner sf has no RC corner}
    rc_pair_unknown {^condition rc_pairs}  {ss hrhc}                 {ss hhrc}              {unknown RC corner 'hhrc'}
    rc_pair_corner  {^condition rc_pairs}  {ff hrhc}                 {xx hrhc}              {unknown corner 'xx'}
    rc_pair_odd     {^condition rc_pairs}  {fs hrhc}                 {fs}                   {not pairs of corner and RC corner}
    rc_res_missing  {^condition rc_res_pairs} {bcs hrhc }            {}                     {corner bcs has no RC corner}
    rc_res_unknown  {^condition rc_res_pairs} {wcs hrhc}             {wcs lvs}              {unknown RC corner 'lvs'}
    mc_rc_unknown   {^condition mc_rc_corner} {nom}                  {nokit}                {unknown RC corner 'nokit'}
    unbalanced      {^row vocm }           {specified \{output}      {specified \{\{output}     {unbalanced}
}
