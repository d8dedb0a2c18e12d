# spec_bad_items.tcl: malformed `item` commands of the spec table, for tests/test_spec.tcl,
# in the form of spec_bad.tcl (one regsub `from` -> `to` on the command whose first line
# matches; the reader must fail naming the file, that line and the `want` text).
# name                    first-line pattern        from                   to                       want
set bad {
    item_unknown_criterion {^item run_carries }     {bench idiv carries}   {bnch idiv carries}      {unknown kind 'bnch'}
    item_missing_cell      {^item bandgap }         {cell bandgap}         {cell}                   {missing field <cell>}
    item_missing_bench     {^item run_carries }     {bench idiv carries}   {bench idiv}             {missing field <bench>}
    item_missing_case      {^item fault_ratio14 }   {case idiv ratio14}    {case idiv}              {missing field <case>}
    item_too_many_fields   {^item bandgap }         {cell bandgap}         {cell bandgap extra}     {too many fields}
    item_bad_name          {^item bandgap }         {cell bandgap}         {cell band-gap}          {<cell> 'band-gap' is not a name}
    item_bad_path          {^item meas_plan }       {docs/measurement}     {../measurement}         {is not a path relative to the project root}
    item_empty_done        {^item pads }            {\{\{cell pads\}\}}    {{}}                     {done holds no criterion}
    item_unknown_key       {^item mux }             {kind release}         {kind release colour red} {unknown key 'colour'}
    item_missing_kind      {^item decoder }         {kind release }        {}                       {missing key 'kind'}
    item_missing_done      {^item trim }            {done \{\{cell trim\}\}} {}                     {missing key 'done'}
    item_bad_kind          {^item trim }            {kind release}         {kind later}             {kind 'later' is not one of}
    item_duplicate         {^item mux }             {^item mux }           {item trim }             {item trim already defined}
    item_row_id            {^item tile }            {^item tile }          {item dnl }              {a row of that id}
}
