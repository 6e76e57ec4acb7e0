.subckt rect_core rf vout v3 v4 v5 v6 v7 f3 f4 f5 f6 f7 nbias vsel vss

* FIXED STAGES
xs1 rf x1 v1 vss rect_stage1
xs2 rf v1 x1 v1 x2 v2 vss rect_stage
xs3 rf v2 x2 gb3 x3 v3 vss rect_stage

* VARIABLE STAGES
xs4 rf v3 x3 gb4 x4 v4 vss rect_stage
xs5 rf v4 x4 gb5 x5 v5 vss rect_stage
xs6 rf v5 x5 gb6 x6 v6 vss rect_stage
xs7 rf v6 x6 v6 x7 v7 vss rect_stage

* SELECT
* MSk (gate msk) bypasses stage k+1, so the count is the lowest k of 3 to 6 whose msk is below
* half of vout, and 7 when there is none. v7 is strapped to vout. Each cell compares tap a with
* tap c through two diode nodes, its own na and that of the tap above (na of the next cell, na7
* from the exit), whose sinks mirror the monitor reference (nbias) and return through vsel. A
* forced count k raises f_k up to f7, and only then do Md3 to Md6 diode-connect the last device of
* the stages from k upward.
xsel3 v3 v4 v2 gb3 ms3 vout f3 fz nbias vsel vss na3 na4 rect_select
xsel4 v4 v5 v3 gb4 ms4 vout f4 fz nbias vsel vss na4 na5 rect_select
xsel5 v5 v6 v4 gb5 ms5 vout f5 fz nbias vsel vss na5 na6 rect_select
xsel6 v6 v7 v5 gb6 ms6 vout f6 fz nbias vsel vss na6 na7 rect_select
xexit v7 vout f7 fz vsel vss na7 nbias rect_exit

.ends rect_core
