//! Characterisation of the ipso cells in ngspice, on their extracted netlists, into Liberty.

pub mod cell;
pub mod collect;
pub mod deck;
pub mod expr;
pub mod liberty;
pub mod measure;
pub mod run;
