.subckt rect_core rf vout v3 v4 v5 v6 v7 f3 f4 f5 f6 f7 vss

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
* Ms3 to Ms6 bypass the stage above their tap and Ms7 joins v7 to vout. The forces are a
* thermometer code: count k is forced by raising f_k up to f7, which holds every bypass
* above tap k on. The comparator sinks are biased from tap v2.
xsel3 v3 v4 v2 gb3 v2 f3 vss rect_select
xsel4 v4 v5 v3 gb4 v2 f4 vss rect_select
xsel5 v5 v6 v4 gb5 v2 f5 vss rect_select
xsel6 v6 v7 v5 gb6 v2 f6 vss rect_select
xsel7 v7 vout v7 v7 v2 f7 vss rect_select

.ends rect_core
